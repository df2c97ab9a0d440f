* gird_mux2_1: Y = S ? A1 : A0
* the A0 gate conducts while S = 0 and the A1 gate while S = 1; two inverters restore M to Y
.subckt gird_mux2_1 A0 A1 S Y VGND VNB VPB VPWR
XP0 M S A0 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XP1 M SN A1 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XP2 SN S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XP3 MN M VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XP4 Y MN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN0 M SN A0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 M S A1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 SN S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 MN M VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 Y MN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
