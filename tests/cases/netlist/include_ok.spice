* inverter core from an included file
.include "lib/inv_core.spice"

.subckt inv_1 A VGND VNB VPB VPWR Y
X1 A VGND VNB VPB VPWR Y inv_core
.ends inv_1
.end
