* nor3_1: three-input NOR, pMOS stack folded
.subckt nor3_1 A B C VGND VNB VPB VPWR Y
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA P1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMPB P2 B P1 VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMPC Y C P2 VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
.ends nor3_1
