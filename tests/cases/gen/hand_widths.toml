# least widths by hand from template/gird.toml, in sites of 0.46 um
# every layout has at least as many gate columns as its larger row has devices, and a layout of m
# columns is at least 2 x 0.31 + 2m x 0.245 + (m - 1) x 0.02 wide: 0.31 from each cell edge to the
# outer contact centre, 0.245 from a contact centre to a gate centre, and 0.02 more on each gate
# pitch, which the poly pads hold at 0.51 (see tests/cases/inv2_width.toml for the rules)
# these are the least widths of the width model alone, which the Catch2 tests ask without the
# objectives; the objectives can only widen a cell

# 2 columns: 0.62 + 0.98 + 0.02 = 1.62, more than 3 sites (1.38)
[gird_case_nand2]
transistors = 4
sites = 4

# gird_case_oai21: every row holds three devices with three gate nets, and a column's p and n
# devices share their gate, so the cell has 3 columns, one pad each for A1, A2 and B1, all on tracks
# 7 and 8; the least width is 0.62 + 6 x 0.245 + 2 x 0.02 = 2.13, and 5 sites (2.30) leave 0.17
# a pin is a li1 run on one track that takes in its own pad: one step of at least 0.30, or two steps
# two li1 pieces of different nets on one track in neighbouring columns stand 0.37 apart
# the middle pad's pin reaches a gap beside it on track 7 or 8, where the outer pad of that side
# stands on the same track, so that step is at least 0.37 and its own step at least 0.30 (one
# step) or the step on its other side is also 0.37 (two steps): at least 0.37 + 0.30 = 0.67 where
# the gate pitch needs 0.51, 0.16 more, leaving 0.01
# each outer pad's pin then reaches its outer gap (a step of 0.30, 0.055 more) or the gap towards
# the middle (0.37 against the middle pad or its pin), and either costs more than the 0.01 left,
# so 5 sites have no layout, and the width model alone draws the cell in 6 (2.76)
[gird_case_oai21]
transistors = 6
sites = 6
