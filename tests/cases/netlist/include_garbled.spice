* include of a file with a garbled line
.include "lib/garbled_core.spice"

.subckt inv_1 A VGND VNB VPB VPWR Y
X1 A VGND VNB VPB VPWR Y inv_core
.ends inv_1
