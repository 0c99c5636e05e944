* inv_12: wide folded inverter
.subckt inv_12 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=7.8 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=12.0 l=0.15
.ends inv_12
