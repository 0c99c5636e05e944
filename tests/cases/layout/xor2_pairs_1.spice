* xor2_pairs_1: exclusive OR, input inverters and a complementary stage whose pull-up and pull-down are each two separate series pairs
.subckt xor2_pairs_1 A B VGND VNB VPB VPWR X
XMNAI AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPAI AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNBI BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPBI BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* pull-down: X = !(A&B | AN&BN)
XMNA X A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNAN X AN N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNBN N2 BN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* pull-up: a pair on AN and B, a pair on A and BN
XMPB P1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPAN X AN P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPA P2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPBN X BN P2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends xor2_pairs_1
