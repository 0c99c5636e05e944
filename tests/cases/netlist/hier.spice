* two-level cell, one subcircuit here and one from the search folder

.subckt buf IN VGND VNB VPB VPWR OUT
XMN1 mid IN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 mid IN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN2 OUT mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 OUT mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends buf

.subckt hier_1 A B VGND VNB VPB VPWR Y
X1 A VPWR B n1 VNB VPB gdi_cell
X2 n1 VGND VNB VPB VPWR Y buf
.ends hier_1
