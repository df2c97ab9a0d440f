# least widths by hand from template/gird.toml, in sites of 0.46 um
# every layout has at least as many gate columns as its larger row has devices, and a layout of m
# columns is at least 2 x 0.31 + 2m x 0.245 + (m - 1) x 0.02 wide: 0.31 from each cell edge to the
# outer contact centre, 0.245 from a contact centre to a gate centre, and 0.02 more on each gate
# pitch, which the poly pads hold at 0.51 (see tests/cases/inv2_width.toml for the rules)
# girdgen draws each case at its bound, so the bound is the least width

# 2 columns: 0.62 + 0.98 + 0.02 = 1.62, more than 3 sites (1.38)
[gird_case_nand2]
transistors = 4
sites = 4

# 3 columns: 0.62 + 1.47 + 0.04 = 2.13, more than 4 sites (1.84), so at least 5 sites (2.30); the
# notch between unequal neighbours widens one gate pitch to 0.535, which still fits in 5 sites
# girdgen proves 6: z3 finds no routing with pins in 5 sites, which this count does not repeat
[gird_case_oai21_mixed]
transistors = 6
bound = 5
