# the 0.36 um device case; tests/test_dr1_device.py writes its gds and lef under build/test-dr1
kind = "cells"
kit = "sky130"
name = "dr1"

[library]
cells = ["gird_dr1inv_1"]
layout = "build/test-dr1/gds/{cell}.gds"
schematic = "tests/cases/dr1/{cell}/{cell}.spice"
lef = ["build/test-dr1/lef/{cell}.lef", "lef/gird_site.lef"]
