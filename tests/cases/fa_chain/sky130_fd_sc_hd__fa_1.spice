* sky130_fd_sc_hd__fa_1 pins only, in the order of the extracted netlist
.subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
.ends
