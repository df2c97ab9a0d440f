* gird_ptpass_1: transmission gate from A to Y, conducting while S is high
.subckt gird_ptpass_1 A S Y VGND VNB VPB VPWR
XN0 Y S A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 Y SN A VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1 SN S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1 SN S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
