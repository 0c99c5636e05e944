* buf_1_3_8_16: chain of four inverters, drives 1, 3, 8 and 16
.subckt buf_1_3_8_16 A VGND VNB VPB VPWR X
XMN1 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 N1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN2 N2 N1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.95 l=0.15
XMP2 N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
XMN3 N3 N2 VGND VNB sky130_fd_pr__nfet_01v8 w=5.2 l=0.15
XMP3 N3 N2 VPWR VPB sky130_fd_pr__pfet_01v8 w=8.0 l=0.15
XMN4 X N3 VGND VNB sky130_fd_pr__nfet_01v8 w=10.4 l=0.15
XMP4 X N3 VPWR VPB sky130_fd_pr__pfet_01v8 w=16.0 l=0.15
.ends buf_1_3_8_16
