* case_inv: one finger a side, written for tests/test_inv2_kit.py
.subckt case_inv A Y VGND VNB VPB VPWR
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.6 as=0.2 ps=1.6
+ w=0.5 l=0.15
C0 A Y 2e-16
C1 Y VGND 1f
C2 A VPWR 0.3f
.ends case_inv
