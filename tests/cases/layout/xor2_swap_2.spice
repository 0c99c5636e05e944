* xor2_swap_2: exclusive OR with separate series pairs as xor2_pairs_1, the devices of both pull-down pairs in the other order
.subckt xor2_swap_2 A B VGND VNB VPB VPWR X
XMNAN AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPAN AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNBN BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPBN BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN0a X B N0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN0b N0 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1a X BN N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1b N1 AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0a X B P0 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP0b P0 AN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1a X A P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1b P1 BN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends xor2_swap_2
