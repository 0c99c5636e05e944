* gdi_fa_static_carry_1: the sum path of gdi_fa_xnor_1 with a static carry, AOI22 of A.B and CIN.XN and an output inverter
.subckt gdi_fa_static_carry_1 A B CIN VGND VNB VPB VPWR COUT SUM
* propagate node, X = A xnor B
XPXA X A B VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XPXB X B A VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XUXA XM A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XUXB X B XM VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* restore X, XN = A ^ B
XKX X XN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRPX XN X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRNX XN X VGND VNB sky130_fd_pr__nfet_01v8 w=0.785 l=0.15

* sum node, SN = XN xnor CIN
XPSC SN CIN XN VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XPSX SN XN CIN VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XUSX SM XN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XUSC SN CIN SM VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* restore SN into SUM
XKS SN SUM VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRPS SUM SN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XRNS SUM SN VGND VNB sky130_fd_pr__nfet_01v8 w=0.785 l=0.15

* carry, CON = !(A&B | CIN&XN)
XCN1 CON A CN1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XCN2 CN1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XCN3 CON CIN CN2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XCN4 CN2 XN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XCP1 CP A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XCP2 CP B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XCP3 CON CIN CP VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XCP4 CON XN CP VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15

* output inverter
XOP COUT CON VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XON COUT CON VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends gdi_fa_static_carry_1
