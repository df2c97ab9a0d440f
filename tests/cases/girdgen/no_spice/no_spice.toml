mode = "flat"
kit_cell = "sky130_fd_sc_hd__inv_2"

[rlimit]
placement = 2000000
contacts = 40000000
margin = 40000000
general = 20000000
