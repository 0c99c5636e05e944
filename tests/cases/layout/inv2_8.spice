* inv2_8: two inverters of drive 8 in one cell, on VGND and VPWR strips that either gate net can share
.subckt inv2_8 A B VGND VNB VPB VPWR Y Z
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=5.2 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=8.0 l=0.15
XMNB Z B VGND VNB sky130_fd_pr__nfet_01v8 w=5.2 l=0.15
XMPB Z B VPWR VPB sky130_fd_pr__pfet_01v8 w=8.0 l=0.15
.ends inv2_8
