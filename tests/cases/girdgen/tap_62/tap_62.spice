* tap_62: well tap as wide as the cell limit
.subckt tap_62 VGND VPWR
.ends
