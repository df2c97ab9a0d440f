mode = "flat"
kit_cell = "sky130_fd_sc_hd__inv_2"

[rlimit]
placement = 2000000
contacts = 1000
margin = 1000
general = 20000000
