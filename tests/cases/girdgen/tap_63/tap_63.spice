* tap_63: well tap one site past the cell limit
.subckt tap_63 VGND VPWR
.ends
