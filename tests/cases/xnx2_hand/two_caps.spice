* two capacitors on nxn, on either side, and one elsewhere
.subckt gird_xnx2_1 A B X XN VGND VNB VPB VPWR
C0 nxn VGND 1e-15
C1 X NXN 0.5e-15
C2 nx VGND 4e-15
.ends
