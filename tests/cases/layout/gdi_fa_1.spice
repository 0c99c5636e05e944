* gdi_fa_1: exact full adder from three nMOS pass pairs, each restored
.subckt gdi_fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
* invert the inputs
XAP AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XAN AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XBP BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XBN BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XCP CN CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XCN CN CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* propagate, X = B ? !A : A, degraded high only
XPX1 X B AN VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XPX0 X BN A VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15

* restore X with a keeper from the restoring inverter
XKX X XN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRPX XN X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRNX XN X VGND VNB sky130_fd_pr__nfet_01v8 w=0.785 l=0.15

* propagate at full swing
XPP P XN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPN P XN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* sum node, S = P ? CIN : !CIN, the complement of SUM
XPS1 S P CIN VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XPS0 S XN CN VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15

* restore S with a keeper from the output
XKS S SUM VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRPS SUM S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XRNS SUM S VGND VNB sky130_fd_pr__nfet_01v8 w=0.785 l=0.15

* carry node, C = P ? !CIN : !A, the complement of COUT
XPC1 C P CN VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XPC0 C XN AN VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15

* restore C with a keeper from the output
XKC C COUT VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRPC COUT C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XRNC COUT C VGND VNB sky130_fd_pr__nfet_01v8 w=0.785 l=0.15
.ends gdi_fa_1
