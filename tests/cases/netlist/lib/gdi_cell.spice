* gdi_cell: basic GDI cell

.subckt gdi_cell G P N OUT VNB VPB
XMP OUT G P VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN OUT G N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends gdi_cell
