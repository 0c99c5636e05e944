* oai21_1: OR-AND-invert, Y = !((A1 | A2) & B1)
.subckt oai21_1 A1 A2 B1 VGND VNB VPB VPWR Y
XMNA1 N1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2 N1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 Y B1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA1 P1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPA2 Y A2 P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPB1 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends oai21_1
