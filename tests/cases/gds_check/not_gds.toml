# a cell whose own layout is its .mag, which signoff would judge in place of a GDS
[library]
cells = ["gird_inv_2", "gird_tap_1"]
layout = "build/gds/{cell}.gds"

[[cell]]
name = "gird_tap_1"
layout = "build/mag/{cell}.mag"
