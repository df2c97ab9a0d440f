mode = "flat"
kit_cell = "sky130_fd_sc_hd__inv_1"

[rlimit]
contacts = 40000000
margin = 40000000
general = 20000000
placement = 40000000
