* buf_8: buffer of two inverters, drives 2 and 8
.subckt buf_8 A VGND VNB VPB VPWR X
XMN1 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMP1 N1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XMN2 X N1 VGND VNB sky130_fd_pr__nfet_01v8 w=5.2 l=0.15
XMP2 X N1 VPWR VPB sky130_fd_pr__pfet_01v8 w=8.0 l=0.15
.ends buf_8
