* and2_4: a NAND of drive 2 whose A and B fingers interleave, then an inverter of drive 4
.subckt and2_4 A B VGND VNB VPB VPWR X
XMNA M A VGND VNB sky130_fd_pr__nfet_01v8 w=2.6 l=0.15
XMNB N B M VNB sky130_fd_pr__nfet_01v8 w=2.6 l=0.15
XMPA N A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XMPB N B VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XMNX X N VGND VNB sky130_fd_pr__nfet_01v8 w=2.6 l=0.15
XMPX X N VPWR VPB sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
.ends and2_4
