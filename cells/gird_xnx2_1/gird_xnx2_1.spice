* gird_xnx2_1: X = A xor B, XN = A xnor B, from a pass network with a feedback pair
* A B = 00: XP1 and XP2 pass a weak 0 to NX, XP3 pulls NXN to 1, and XN3 then pulls NX fully to 0
* A B = 11: XN1 and XN2 pass a weak 1 to NXN, XN3 pulls NX to 0, and XP3 then pulls NXN fully to 1
* A B = 01: XP1 passes B = 1 to NX and XN2 passes A = 0 to NXN, and both feedback devices are off
* A B = 10: XP2 passes A = 1 to NX and XN1 passes B = 0 to NXN, and both feedback devices are off
.subckt gird_xnx2_1 A B X XN VGND VNB VPB VPWR
XP1 NX A B VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP2 NX B A VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP3 NXN NX VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XP4 X NXN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP5 XN NX VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN1 NXN A B VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 NXN B A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 NX NXN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 X NXN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN5 XN NX VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
