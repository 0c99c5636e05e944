* fa_xor3_1: full adder, SUM from a three-input XOR of two stages with their own inverters, COUT from a mirror carry and an inverter
.subckt fa_xor3_1 A B CIN VGND VNB VPB VPWR COUT SUM
* input inverters
XMNAI AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPAI AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNBI BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPBI BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* first stage: T = A ^ B
XMN1 T A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 T AN N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 N2 BN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 P1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2 T AN P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP3 P2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP4 T BN P2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* second stage: SUM = T ^ CIN
XMNTI TN T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPTI TN T VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNCI CN CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPCI CN CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN5 SUM T N3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN6 N3 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN7 SUM TN N4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN8 N4 CN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP5 P3 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP6 SUM TN P3 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP7 P4 T VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP8 SUM CN P4 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* mirror carry: CON = !(A&B | CIN&(A|B))
XMC1 N5 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMC2 N5 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMC3 CON CIN N5 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMC4 N6 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMC5 CON B N6 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMD1 P5 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMD2 P5 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMD3 CON CIN P5 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMD4 P6 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMD5 CON B P6 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* carry output
XMNC COUT CON VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPC COUT CON VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends fa_xor3_1
