* ha_1: half adder, SUM from a complementary XOR stage of separate series pairs with its own input inverters, COUT from a NAND2 and an inverter
.subckt ha_1 A B VGND VNB VPB VPWR COUT SUM
* input inverters
XMNAI AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPAI AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNBI BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPBI BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* sum: SUM = !(A&B | AN&BN)
XMNA SUM A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNAN SUM AN N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNBN N2 BN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPB P1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPAN SUM AN P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPA P2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPBN SUM BN P2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* carry: CON = !(A&B), COUT = !CON
XMNC1 CON A N3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC2 N3 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPC1 CON A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC2 CON B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMNCO COUT CON VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPCO COUT CON VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends ha_1
