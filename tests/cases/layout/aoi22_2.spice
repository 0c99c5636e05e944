* aoi22_2: AND-OR-invert of drive 2, Y = !((A1 & A2) | (B1 & B2)), the series pairs folded in both rows
.subckt aoi22_2 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XMNA1 Y A1 N1 VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMNA2 N1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMNB1 Y B1 N2 VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMNB2 N2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMPA1 P1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XMPA2 P1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XMPB1 Y B1 P1 VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XMPB2 Y B2 P1 VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
.ends aoi22_2
