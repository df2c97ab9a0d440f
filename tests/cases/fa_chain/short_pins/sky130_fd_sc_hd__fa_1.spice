* sky130_fd_sc_hd__fa_1 without its body pins
.subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VPWR COUT SUM
.ends
