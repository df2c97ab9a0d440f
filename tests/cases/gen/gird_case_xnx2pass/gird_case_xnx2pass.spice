* gird_case_xnx2pass: the pass network of the xnx2 core with its feedback pair, as it stands in the compressor
* NX = A ^ B from the pfet pair, NXN = !(A ^ B) from the nfet pair; XN3 pulls NX fully low and XP3 pulls NXN fully high
.subckt gird_case_xnx2pass A B NX NXN VGND VNB VPB VPWR
XP1 NX A B VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP2 NX B A VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP3 NXN NX VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1 NXN A B VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 NXN B A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 NX NXN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
