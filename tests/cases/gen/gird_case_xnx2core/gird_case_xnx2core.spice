* gird_case_xnx2core: xor-xnor core with a feedback pair, X = A ^ B, XN = !(A ^ B)
* A B = 00: the pfets pass a weak 0 to NX, XP3 pulls NXN to 1, XN3 then pulls NX fully to 0, so X = 0 and XN = 1
* A B = 11: the nfets pass a weak 1 to NXN, XN3 pulls NX to 0, XP3 then pulls NXN fully to 1, so X = 0 and XN = 1
* A B = 01: XP1 passes B = 1 to NX and XN2 passes A = 0 to NXN, both feedback devices are off, so X = 1 and XN = 0
* A B = 10: XP2 passes A = 1 to NX and XN1 passes B = 0 to NXN, both feedback devices are off, so X = 1 and XN = 0
.subckt gird_case_xnx2core A B X XN VGND VNB VPB VPWR
XP1 NX A B VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP2 NX B A VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP3 NXN NX VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 X NXN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP5 XN NX VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN1 NXN A B VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 NXN B A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 NX NXN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 X NXN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN5 XN NX VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
