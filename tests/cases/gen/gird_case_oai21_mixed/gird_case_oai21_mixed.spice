* gird_case_oai21_mixed: or-and-invert, Y = !((A1 | A2) & B1), two widths in each row
* the A1-A2 pfet stack and the B1 nfet, which every pull-down path crosses, are drawn wide;
* the lone B1 pfet and the parallel A1, A2 nfets are drawn at the least width
.subckt gird_case_oai21_mixed A1 A2 B1 Y VGND VNB VPB VPWR
XP0 P1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP1 Y A2 P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP2 VPWR B1 Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN0 Y A1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 N1 A2 Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 N1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
