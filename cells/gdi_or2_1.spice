* gdi_or2_1: GDI F2 core on !A and B, keeper, restoring inverter, output stage
.include gdi_cell.spice

.subckt gdi_or2_1 A B VGND VNB VPB VPWR X
* invert A
XAP AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XAN AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* F2 form, Y = A | B, degraded high only
XG AN VPWR B Y VNB VPB gdi_cell_lvt wp=0.42 wn=0.65

* restore Y with a keeper of two stacked pMOS from the restoring inverter
XK1 KS YN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XK2 Y YN KS VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRP YN Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRN YN Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.785 l=0.15

* output stage
XOP X YN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XON X YN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends gdi_or2_1
