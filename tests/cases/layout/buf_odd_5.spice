* buf_odd_5: buffer of two inverters whose widths fold unevenly (drives near 1.5 and 5)
.subckt buf_odd_5 A VGND VNB VPB VPWR X
XMN1 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMP1 N1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMN2 X N1 VGND VNB sky130_fd_pr__nfet_01v8 w=3.3 l=0.15
XMP2 X N1 VPWR VPB sky130_fd_pr__pfet_01v8 w=5.2 l=0.15
.ends buf_odd_5
