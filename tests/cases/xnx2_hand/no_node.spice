* capacitors, none on nxn
.subckt gird_xnx2_1 A B X XN VGND VNB VPB VPWR
C0 nx VGND 1e-15
.ends
