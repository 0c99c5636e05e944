* fa_mirror_2: mirror full adder whose output inverters have drive 2, each device folded into two fingers
.subckt fa_mirror_2 A B CIN VGND VNB VPB VPWR COUT SUM
* carry stage: CON = !(A&B | CIN&(A|B))
XMN1 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 CON CIN N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 N2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN5 CON B N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 P1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2 P1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP3 CON CIN P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP4 P2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP5 CON B P2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* sum stage: SN = !(A&B&CIN | CON&(A|B|CIN))
XMN6 N3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN7 N3 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN8 N3 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN9 SN CON N3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN10 N4 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN11 N5 B N4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN12 SN CIN N5 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP6 P3 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP7 P3 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP8 P3 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP9 SN CON P3 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP10 P4 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP11 P5 B P4 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP12 SN CIN P5 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* output inverters
XMNC COUT CON VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMPC COUT CON VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XMNS SUM SN VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMPS SUM SN VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
.ends fa_mirror_2
