mode = "flat"
kit_cell = "sky130_fd_sc_hd__nokit_1"

[rlimit]
width = 40000000
