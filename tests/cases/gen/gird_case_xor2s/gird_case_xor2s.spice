* gird_case_xor2s: static xor, Y = A ^ B, from input inverters, an AOI22 and a two-finger output inverter
* Z = !((A & BN) | (AN & B)) = !(A ^ B), so Y = !Z = A ^ B
.subckt gird_case_xor2s A B Y VGND VNB VPB VPWR
XP0 AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1 BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 P1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP3 VPWR BN P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP4 Z AN P1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP5 P1 B Z VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP6 Y Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP7 VPWR Z Y VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN0 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Z A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 N1 BN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 Z AN N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN5 N2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN6 Y Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN7 VGND Z Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
