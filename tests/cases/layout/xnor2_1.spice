* xnor2_1: exclusive NOR, input inverters and a complementary stage
.subckt xnor2_1 A B VGND VNB VPB VPWR Y
XMNAI AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPAI AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNBI BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPBI BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNA Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNBN N1 BN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNAN Y AN N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB N2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA P1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPBN P1 BN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPAN Y AN P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPB Y B P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends xnor2_1
