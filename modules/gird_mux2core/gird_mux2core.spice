* gird_mux2core: the bare transmission-gate multiplexer, Y = S ? A1 : A0, an inner module only
* the A0 gate conducts while S = 0 (pfet gated by S, nfet by SN) and the A1 gate while S = 1
.subckt gird_mux2core A0 A1 S Y VGND VNB VPB VPWR
XP0 Y S A0 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XP1 Y SN A1 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XP2 SN S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XN0 Y SN A0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 Y S A1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 SN S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
