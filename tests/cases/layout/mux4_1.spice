* mux4_1: static four-input multiplexer, two AND-OR-invert stages on S0 and an OR-AND-invert stage on S1
.subckt mux4_1 A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X
* select inverters
XMNS0 S0N S0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPS0 S0N S0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNS1 S1N S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPS1 S1N S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* lower pair: Y0N = !(A0&S0N | A1&S0)
XMN01 Y0N A0 N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN02 N1 S0N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN03 Y0N A1 N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN04 N2 S0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP01 P1 A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP02 P1 S0N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP03 Y0N A1 P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP04 Y0N S0 P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* upper pair: Y1N = !(A2&S0N | A3&S0)
XMN11 Y1N A2 N3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN12 N3 S0N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN13 Y1N A3 N4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN14 N4 S0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP11 P2 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP12 P2 S0N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP13 Y1N A3 P2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP14 Y1N S0 P2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* output: X = !((Y0N | S1) & (Y1N | S1N))
XMN21 N5 Y0N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN22 N5 S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN23 X Y1N N5 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN24 X S1N N5 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP21 X Y0N P3 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP22 P3 S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP23 X Y1N P4 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP24 P4 S1N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends mux4_1
