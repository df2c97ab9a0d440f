* bad_number: width that does not parse
.subckt bad_number A Y VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.4x l=0.15
.ends
