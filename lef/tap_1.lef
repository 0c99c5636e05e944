VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN tap_1 0 0 ;
  SIZE 0.48 BY 3.33 ;
  SYMMETRY X Y ;
  SITE epilay_unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.155 -0.085 0.325 0.685 ;
      LAYER met1 ;
        RECT 0 -0.24 0.48 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.155 2.645 0.325 3.415 ;
      LAYER met1 ;
        RECT 0 3.09 0.48 3.57 ;
    END
  END VPWR
END tap_1

END LIBRARY
