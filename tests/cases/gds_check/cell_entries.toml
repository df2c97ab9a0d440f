# one library cell, one cell added by [[cell]] and one added with a layout of its own
[library]
cells = ["gird_inv_2"]
layout = "build/gds/{cell}.gds"

[[cell]]
name = "gird_tap_1"

[[cell]]
name = "gird_fill_1"
layout = "build/other/{cell}.gds"
