# the library's row cells and one more, gird_spare_1, which block/sampler.v does not use
[library]
cells = ["gird_inv_2", "gird_xnx2_1", "gird_mux2_1", "gird_tap_1", "gird_fill_1"]
verilog = "cells/{cell}/{cell}.v"

[[cell]]
name = "gird_spare_1"
verilog = "tests/cases/sampler/gird_spare_1.v"
