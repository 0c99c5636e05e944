* inv_4: static CMOS inverter of drive 4, folded
.subckt inv_4 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.6 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
.ends inv_4
