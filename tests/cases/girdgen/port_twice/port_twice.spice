* port_twice: A listed twice
.subckt port_twice A Y VGND VNB VPB VPWR A
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
