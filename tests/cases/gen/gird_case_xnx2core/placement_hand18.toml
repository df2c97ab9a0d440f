# a hand placement of the core at 18 sites: each gate column stands alone between empty columns,
# the output inverters at both ends, the A and B pass pairs and the feedback devices between them
mode = "flat"

[rlimit]
route = 40000000
contacts = 40000000
margin = 40000000

[fixed]
sites = 18

[fixed.devices]
XP4 = { column = 0, flipped = false }
XN4 = { column = 0, flipped = false }
XP1 = { column = 2, flipped = false }
XN1 = { column = 2, flipped = false }
XP2 = { column = 4, flipped = false }
XN2 = { column = 4, flipped = false }
XP3 = { column = 6, flipped = false }
XN3 = { column = 8, flipped = false }
XP5 = { column = 10, flipped = false }
XN5 = { column = 10, flipped = false }
