mode = "flat"

[rlimit]
route = 40000000
contacts = 40000000
margin = 40000000

[fixed]
sites = 5

[fixed.devices]
XP0 = { column = 0, flipped = false }
XP1 = { column = 1, flipped = false }
XN0 = { column = 0, flipped = true }
