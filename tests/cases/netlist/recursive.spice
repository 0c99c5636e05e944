* subcircuit that contains itself

.subckt loop IN VGND VNB VPB VPWR OUT
X1 IN VGND VNB VPB VPWR OUT loop
.ends loop

.subckt inv_1 A VGND VNB VPB VPWR Y
X1 A VGND VNB VPB VPWR Y loop
.ends inv_1
