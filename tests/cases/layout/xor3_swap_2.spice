* xor3_swap_2: three-input exclusive OR as xor3_swap_1, with one pull-down pair and one pull-up pair of each stage the other way round
.subckt xor3_swap_2 A B C VGND VNB VPB VPWR X
XMNAN AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPAN AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNBN BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPBN BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNs0a T A Ns0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNs0b Ns0 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNs1a T BN Ns1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNs1b Ns1 AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPs0a T B Ps0 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPs0b Ps0 AN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPs1a T BN Ps1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPs1b Ps1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMNTN TN T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPTN TN T VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNCN CN C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPCN CN C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNt0a X C Nt0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNt0b Nt0 T VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNt1a X TN Nt1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNt1b Nt1 CN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPt0a X TN Pt0 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPt0b Pt0 C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPt1a X T Pt1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPt1b Pt1 CN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends xor3_swap_2
