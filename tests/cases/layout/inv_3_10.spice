* inv_3_10: chain of three inverters, drives 1, 3 and 10
.subckt inv_3_10 A VGND VNB VPB VPWR Y
XMN1 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 N1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN2 N2 N1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.95 l=0.15
XMP2 N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
XMN3 Y N2 VGND VNB sky130_fd_pr__nfet_01v8 w=6.5 l=0.15
XMP3 Y N2 VPWR VPB sky130_fd_pr__pfet_01v8 w=10.0 l=0.15
.ends inv_3_10
