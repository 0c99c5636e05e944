* inv_2_6_16: chain of three inverters, drives 2, 6 and 16
.subckt inv_2_6_16 A VGND VNB VPB VPWR Y
XMN1 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMP1 N1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XMN2 N2 N1 VGND VNB sky130_fd_pr__nfet_01v8 w=3.9 l=0.15
XMP2 N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8 w=6.0 l=0.15
XMN3 Y N2 VGND VNB sky130_fd_pr__nfet_01v8 w=10.4 l=0.15
XMP3 Y N2 VPWR VPB sky130_fd_pr__pfet_01v8 w=16.0 l=0.15
.ends inv_2_6_16
