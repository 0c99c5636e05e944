* nand3_1: 3-input NAND, one finger per device
.subckt nand3_1 A B C VGND VNB VPB VPWR Y
XMNA Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB N1 B N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC N2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends nand3_1
