# one more row cell, whose Verilog model does not exist
[library]
cells = ["gird_inv_2", "gird_xnx2_1", "gird_mux2_1", "gird_tap_1", "gird_fill_1", "gird_absent_1"]
verilog = "cells/{cell}/{cell}.v"
