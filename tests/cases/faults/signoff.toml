# the dropped-contact case; tests/test_fault_dropped_contact.py writes its faulted gds and lef under build/test-fault
include = "signoff/gird.limits.toml"
name = "faults"

[library]
cells = ["gird_tap_1"]
layout = "build/test-fault/gds/{cell}.gds"
schematic = "cells/{cell}/{cell}.spice"
lef = ["build/test-fault/lef/{cell}.lef", "lef/gird_site.lef"]
tap = "gird_tap_1"
