* garbled_core: inverter with a broken width

.subckt inv_core IN VGND VNB VPB VPWR OUT
XMN OUT IN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65um l=0.15
XMP OUT IN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends inv_core
