* gird_case_aoi21_mixed: and-or-invert, Y = !((A1 & A2) | B1), two widths in each row
* the A1-A2 nfet stack and the B1 pfet, which every pull-up path crosses, are drawn wide;
* the lone B1 nfet and the parallel A1, A2 pfets are drawn at the least width
.subckt gird_case_aoi21_mixed A1 A2 B1 Y VGND VNB VPB VPWR
XP0 P1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1 VPWR A2 P1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 Y B1 P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN0 Y A1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 N1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 VGND B1 Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
