* eq2_1: two-bit equality, two complementary XOR stages of separate series pairs with their own input inverters, and a NOR2
.subckt eq2_1 A0 A1 B0 B1 VGND VNB VPB VPWR EQ
* input inverters
XMNA0 A0N A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA0 A0N A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNB0 B0N B0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB0 B0N B0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNA1 A1N A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA1 A1N A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNB1 B1N B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB1 B1N B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* bit 0: X0 = !(A0&B0 | A0N&B0N)
XMN01 X0 A0 N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN02 N1 B0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN03 X0 A0N N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN04 N2 B0N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP01 P1 B0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP02 X0 A0N P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP03 P2 A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP04 X0 B0N P2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* bit 1: X1 = !(A1&B1 | A1N&B1N)
XMN11 X1 A1 N3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN12 N3 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN13 X1 A1N N4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN14 N4 B1N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP11 P3 B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP12 X1 A1N P3 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP13 P4 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP14 X1 B1N P4 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* EQ = !(X0 | X1)
XMN21 EQ X0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN22 EQ X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP21 P5 X0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP22 EQ X1 P5 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends eq2_1
