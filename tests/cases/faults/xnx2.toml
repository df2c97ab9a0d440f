# gird_xnx2_1 without its feedback pair; tests/test_fault_xnx2.py patches and draws it under build/test-fault-xnx2
include = "signoff/gird.limits.toml"
name = "faults-xnx2"

[library]
cells = ["gird_xnx2_1"]
layout = "build/test-fault-xnx2/gds/{cell}.gds"
schematic = "build/test-fault-xnx2/cells/{cell}/{cell}.spice"
lef = ["build/test-fault-xnx2/lef/{cell}.lef", "lef/gird_site.lef"]
verilog = "cells/{cell}/{cell}.v"
tap = "gird_tap_1"
