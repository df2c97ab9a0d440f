mode = "tap"
sites = 62
kit_cell = "sky130_fd_sc_hd__tapvpwrvgnd_1"
