* buf_16: buffer of two inverters, drives 4 and 16
.subckt buf_16 A VGND VNB VPB VPWR X
XMN1 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=2.6 l=0.15
XMP1 N1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
XMN2 X N1 VGND VNB sky130_fd_pr__nfet_01v8 w=10.4 l=0.15
XMP2 X N1 VPWR VPB sky130_fd_pr__pfet_01v8 w=16.0 l=0.15
.ends buf_16
