* subcircuit instance with a node missing

.subckt hier_1 A B VGND VNB VPB VPWR Y
X1 A VPWR B n1 VNB gdi_cell
X2 n1 Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends hier_1
