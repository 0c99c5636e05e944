* buf_1_2_4_12: chain of four inverters, drives 1, 2, 4 and 12
.subckt buf_1_2_4_12 A VGND VNB VPB VPWR X
XMN1 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 N1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN2 N2 N1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMP2 N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XMN3 N3 N2 VGND VNB sky130_fd_pr__nfet_01v8 w=2.6 l=0.15
XMP3 N3 N2 VPWR VPB sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
XMN4 X N3 VGND VNB sky130_fd_pr__nfet_01v8 w=7.8 l=0.15
XMP4 X N3 VPWR VPB sky130_fd_pr__pfet_01v8 w=12.0 l=0.15
.ends buf_1_2_4_12
