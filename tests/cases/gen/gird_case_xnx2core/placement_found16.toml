# a placement of the core at 16 sites, taken from a layout that girdgen drew in the style at 16 sites
# with objective 1 before the contact forms and held fixed here; with the side-by-side contacts of the
# contact forms the style refutes objective 1 on it
mode = "flat"

[rlimit]
route = 40000000
contacts = 40000000
margin = 40000000

[fixed]
sites = 16

[fixed.devices]
XP5 = { column = 0, flipped = false }
XN5 = { column = 0, flipped = false }
XP1 = { column = 3, flipped = true }
XN1 = { column = 3, flipped = true }
XP2 = { column = 5, flipped = true }
XN2 = { column = 5, flipped = true }
XP3 = { column = 8, flipped = false }
XN3 = { column = 9, flipped = false }
XP4 = { column = 11, flipped = false }
XN4 = { column = 11, flipped = true }
