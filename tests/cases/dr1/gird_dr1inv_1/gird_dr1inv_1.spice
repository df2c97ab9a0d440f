* gird_dr1inv_1: inverter with a 0.36 um standard-cell nfet
.subckt gird_dr1inv_1 A Y VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN0 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
.ends
