* include of a file that does not exist
.include "lib/nosuch.spice"

.subckt inv_1 A VGND VNB VPB VPWR Y
X1 A VGND VNB VPB VPWR Y inv_core
.ends inv_1
