* nand2_fold_1: 2-input NAND whose A devices fold into three fingers beside unfolded B devices
.subckt nand2_fold_1 A B VGND VNB VPB VPWR Y
XMNA Y A N1 VNB sky130_fd_pr__nfet_01v8 w=1.95 l=0.15
XMNB N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends nand2_fold_1
