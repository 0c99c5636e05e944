VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_1 0 0 ;
  SIZE 0.96 BY 3.33 ;
  SYMMETRY X Y ;
  SITE epilay_unit ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.095 1.21 0.425 1.38 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.155 -0.085 0.325 0.085 ;
        RECT 0.155 -0.085 0.325 0.64 ;
        RECT 0.155 0.415 0.345 1.01 ;
      LAYER met1 ;
        RECT 0 -0.24 0.96 0.24 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 0.96 1.805 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.19 1.805 1.15 3.52 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.95 0.345 2.91 ;
        RECT 0.155 2.69 0.325 3.415 ;
        RECT 0.155 3.245 0.325 3.415 ;
      LAYER met1 ;
        RECT 0 3.09 0.96 3.57 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.615 0.415 0.805 1.01 ;
        RECT 0.615 1.95 0.805 2.91 ;
        RECT 0.635 0.84 0.805 1.38 ;
        RECT 0.635 1.21 0.805 1.75 ;
        RECT 0.635 1.58 0.805 2.12 ;
    END
  END Y
END inv_1

END LIBRARY
