* pair_special_0355: inverter, special_nfet_01v8 at 0.355 um
.subckt pair_special_0355 A Y VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN0 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.355 l=0.15
.ends
