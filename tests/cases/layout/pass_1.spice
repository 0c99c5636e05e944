* pass_1: lvt pass device with a restoring inverter and a pMOS keeper
.subckt pass_1 A B VGND VNB VPB VPWR Y
XMPASS N B A VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN Y N VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMP Y N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMK N Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends pass_1
