* instance parameter the subcircuit does not have

.subckt gdi_sized G P N OUT VNB VPB wp=0.42 wn=0.65
XMP OUT G P VPB sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XMN OUT G N VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends gdi_sized

.subckt hier_1 A B VGND VNB VPB VPWR Y
X1 A VPWR B Y VNB VPB gdi_sized wl=0.5
.ends hier_1
