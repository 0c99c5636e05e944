* sized GDI cell, one instance wider than the default

.subckt gdi_sized G P N OUT VNB VPB wp=0.42 wn=0.65
XMP OUT G P VPB sky130_fd_pr__pfet_01v8 w=wp l=0.15
XMN OUT G N VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends gdi_sized

.subckt hier_1 A B VGND VNB VPB VPWR Y
X1 A VPWR B n1 VNB VPB gdi_sized wn=0.74
X2 n1 VPWR VGND Y VNB VPB gdi_sized
.ends hier_1
