* continued: inverter with comments and continuation lines
.subckt continued A Y
+ VGND VNB VPB VPWR
* pull-up
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8
+ w=0.84 l=0.15
* pull-down
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8
+ w=0.65
+ l=0.15
.ends
