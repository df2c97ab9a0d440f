* gird_fill_1: rails and wells only
.subckt gird_fill_1 VGND VNB VPB VPWR
.ends
