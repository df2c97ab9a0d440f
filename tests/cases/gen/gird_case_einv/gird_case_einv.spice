* gird_case_einv: a tristate inverter, Z = ~A while TE = 1 and TEB = 0; the enable pair stands in a
* split column, its pfet gated by TEB and its nfet by TE
.subckt gird_case_einv A TE TEB Z VGND VNB VPB VPWR
XP0 P1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP1 Z TEB P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN1 Z TE N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN0 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
