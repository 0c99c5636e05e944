* nand4_1: 4-input NAND, one finger per device
.subckt nand4_1 A B C D VGND VNB VPB VPWR Y
XMNA Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB N1 B N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC N2 C N3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMND N3 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPD Y D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends nand4_1
