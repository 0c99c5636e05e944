* Basic GDI cell

* standard pass nMOS
.subckt gdi_cell G P N OUT VNB VPB wp=0.42 wn=0.42
XMP OUT G P VPB sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XMN OUT G N VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends gdi_cell

* lvt pass nMOS
.subckt gdi_cell_lvt G P N OUT VNB VPB wp=0.42 wn=0.42
XMP OUT G P VPB sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XMN OUT G N VNB sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
.ends gdi_cell_lvt
