* nand4_2: four-input NAND, nMOS stack folded
.subckt nand4_2 A B C D VGND VNB VPB VPWR Y
XMNA Y A N1 VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMNB N1 B N2 VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMNC N2 C N3 VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMND N3 D VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPD Y D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends nand4_2
