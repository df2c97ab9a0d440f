* pair_pfet_0415: inverter, pfet_01v8 at 0.415 um
.subckt pair_pfet_0415 A Y VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.415 l=0.15
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
