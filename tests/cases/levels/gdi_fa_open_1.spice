* gdi_fa_open_1: gdi_fa_xnor_1 without the pMOS pull-up of X, so that X is set by no path at A=0 B=0
.subckt gdi_fa_open_1 A B CIN VGND VNB VPB VPWR COUT SUM
* propagate node, X = A xnor B, open at A=0 B=0
XPXA X A B VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XPXB X B A VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15

* restore X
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

* carry node, K = X ? A : CIN
XPKA K X A VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XPKC K XN CIN VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15

* restore K, then drive COUT
XKK K KN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRPK KN K VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRNK KN K VGND VNB sky130_fd_pr__nfet_01v8 w=0.785 l=0.15
XOP COUT KN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XON COUT KN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends gdi_fa_open_1
