* Basic GDI cell in the functions of Table 1
* Table 1 of "Power and Area Efficient Cascaded Effectless GDI Approximate Adder for Accelerating
* Multimedia Applications Using Deep Learning Model", Section 2

.include gdi_cell.spice

* F1 = !A & B
.subckt gdi_f1 A B VGND VNB VPB VPWR OUT
XG A B VGND OUT VNB VPB gdi_cell
.ends gdi_f1

* F2 = !A | B
.subckt gdi_f2 A B VGND VNB VPB VPWR OUT
XG A VPWR B OUT VNB VPB gdi_cell
.ends gdi_f2

* OR
.subckt gdi_or A B VGND VNB VPB VPWR OUT
XG A B VPWR OUT VNB VPB gdi_cell
.ends gdi_or

* AND
.subckt gdi_and A B VGND VNB VPB VPWR OUT
XG A VGND B OUT VNB VPB gdi_cell
.ends gdi_and

* MUX, B when A is low and C when A is high
.subckt gdi_mux A B C VGND VNB VPB VPWR OUT
XG A B C OUT VNB VPB gdi_cell
.ends gdi_mux

* NOT
.subckt gdi_not A VGND VNB VPB VPWR OUT
XG A VPWR VGND OUT VNB VPB gdi_cell
.ends gdi_not
