* maj3_1: three-input majority, a complementary inverting stage and an output inverter
.subckt maj3_1 A B C VGND VNB VPB VPWR X
XMNA1 M A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC M C N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2 N2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB2 N2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA1 P1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPB1 P1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC M C P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPA2 P2 A P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPB2 M B P2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMNX X M VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPX X M VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends maj3_1
