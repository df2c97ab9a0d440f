mode = "tap"
sites = 63
kit_cell = "sky130_fd_sc_hd__tapvpwrvgnd_1"
