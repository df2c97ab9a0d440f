* short_preference: inverter, drive 2
.subckt short_preference A Y VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
