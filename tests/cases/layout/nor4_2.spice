* nor4_2: four-input NOR of drive 2, each device of the pMOS stack folded into two fingers
.subckt nor4_2 A B C D VGND VNB VPB VPWR Y
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMNC Y C VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMND Y D VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMPA P1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XMPB P2 B P1 VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XMPC P3 C P2 VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XMPD Y D P3 VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
.ends nor4_2
