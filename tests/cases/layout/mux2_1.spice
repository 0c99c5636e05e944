* mux2_1: 2:1 multiplexer of two transmission gates, an inverter for S and an output inverter pair
.subckt mux2_1 A0 A1 S VGND VNB VPB VPWR X
XMNS SN S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPS SN S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNT0 M SN A0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPT0 M S A0 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNT1 M S A1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPT1 M SN A1 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNM MN M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPM MN M VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMNX X MN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPX X MN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends mux2_1
