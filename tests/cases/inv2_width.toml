# gird_inv_2 by hand from template/gird.toml, x in um from the left cell edge
# columns: gap 0 (sources), gate 0, gap 1 (drains), gate 1, gap 2 (sources)
# gap 0 >= 0.135 + 0.03 + 0.085 + 0.06 = 0.31: the diffusion edge keeps half of difftap.3 plus the
# margin from the cell edge, and lies half a contact plus licon.5c beyond the contact centre
# a gate centre keeps 0.075 + 0.055 + 0.03 + 0.085 = 0.245 from a contact centre: half of poly.1a,
# licon.11, the margin and half of licon.1
# gate to gate >= 0.17 + 2 x 0.05 + 0.21 + 0.03 = 0.51: the poly pads (licon.1 + 2 x licon.8) keep
# poly.2 plus the margin, so one of the two steps of 0.245 grows to 0.265
# right edge >= 0.31 + 0.245 + 0.51 + 0.245 + 0.31 = 1.62, more than 3 sites (1.38), so at least
# 4 sites (1.84); the width model alone draws the inverter in 4
sites = 4

# with the objectives every gate contact is doubled, which keeps li1 off tracks 6 and 9 of each gate
# column and holds a gap node on those tracks 0.37 from the pad; girdgen then needs 5 sites, and a
# second z3 solver refutes 4 on the same constraints (gen/tests/test_flat.cpp), so this figure is
# not a hand count
sites_with_objectives = 5
