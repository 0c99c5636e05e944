* xor3_1: three-input exclusive OR from two XOR2 stages, each with its own input inverters and separate series pairs
.subckt xor3_1 A B C VGND VNB VPB VPWR X
* first stage: T = A ^ B
XMNAI AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPAI AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNBI BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPBI BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN1 T A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 T AN N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 N2 BN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 P1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2 T AN P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP3 P2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP4 T BN P2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* second stage: X = T ^ C
XMNTI TN T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPTI TN T VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNCI CN C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPCI CN C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN5 X T N3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN6 N3 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN7 X TN N4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN8 N4 CN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP5 P3 C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP6 X TN P3 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP7 P4 T VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP8 X CN P4 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends xor3_1
