* gird_tap_1: n-well tie to VPWR and substrate tie to VGND
.subckt gird_tap_1 VGND VPWR
.ends
