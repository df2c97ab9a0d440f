* a capacitor with no value
.subckt gird_xnx2_1 A B X XN VGND VNB VPB VPWR
C0 nxn VGND
.ends
