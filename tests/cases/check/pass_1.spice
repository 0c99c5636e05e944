* pass_1: lvt pass device restored by an inverter and a pMOS keeper

.subckt pass_1 A B VGND VNB VPB VPWR Y
XMPASS n1 B A VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMK n1 Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends pass_1
