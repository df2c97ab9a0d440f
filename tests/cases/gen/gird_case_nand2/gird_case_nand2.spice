* gird_case_nand2: two-input NAND, one width in each row
.subckt gird_case_nand2 A B Y VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN0 Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
