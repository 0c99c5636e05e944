* gdi_mux2_1: nMOS pass pair on S and its complement, keeper, restoring inverter, output stage

.subckt gdi_mux2_1 A0 A1 S VGND VNB VPB VPWR X
* invert S
XSP SN S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSN SN S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* pass pair, M = S ? A1 : A0, degraded high only
XP1 M S A1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XP0 M SN A0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15

* restore M with a keeper of two stacked pMOS from the restoring inverter
XK1 KS MN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XK2 M MN KS VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRP MN M VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRN MN M VGND VNB sky130_fd_pr__nfet_01v8 w=0.785 l=0.15

* output stage
XOP X MN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XON X MN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends gdi_mux2_1
