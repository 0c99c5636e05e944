* gdi_xor3_1: three-input exclusive OR from two restored nMOS pass pairs, the sum half of gdi_fa_1
.subckt gdi_xor3_1 A B C VGND VNB VPB VPWR X
* invert the inputs
XAP AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XAN AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XBP BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XBN BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XCP CN C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XCN CN C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* propagate, T = B ? !A : A, degraded high only
XPT1 T B AN VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XPT0 T BN A VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15

* restore T with a keeper from the restoring inverter
XKT T TN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRPT TN T VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRNT TN T VGND VNB sky130_fd_pr__nfet_01v8 w=0.785 l=0.15

* propagate at full swing
XPP P TN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPN P TN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* sum node, S = P ? C : !C, the complement of X
XPS1 S P C VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XPS0 S TN CN VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15

* restore S with a keeper from the output
XKS S X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRPS X S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XRNS X S VGND VNB sky130_fd_pr__nfet_01v8 w=0.785 l=0.15
.ends gdi_xor3_1
