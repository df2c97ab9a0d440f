# least widths by hand from template/gird.toml, in sites of 0.46 um
# every layout has at least as many gate columns as its larger row has devices, and a layout of m
# columns is at least 2 x 0.31 + 2m x 0.245 + (m - 1) x 0.02 wide: 0.31 from each cell edge to the
# outer contact centre, 0.245 from a contact centre to a gate centre, and 0.02 more on each gate
# pitch, which the poly pads hold at 0.51 (see tests/cases/inv2_width.toml for the rules)
# these are the least widths of the width model alone, which the Catch2 tests ask without the
# objectives and with split gates kept off (split_gates = false), so that the p and n devices of a
# column share their gate; the objectives can only widen a cell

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

# gird_case_muxcore: XP2 and XN2 (the inverter, on SN and a rail) share no diffusion net with the
# transmission gates (on Y and A0 or A1), so neither stands beside one in its row, and 3 columns
# cannot hold a row
# 6 sites (2.76) hold at most 4 columns, as 5 need 0.62 + 10 x 0.245 = 3.07, so each row leaves one
# column empty, and an inverter device inside the row would need two, so it stands at one end with
# the empty column beside it
# a row that skips a column breaks its diffusion there, and the gaps either side stand at least
# 2 x 0.145 + 0.27 + 0.03 = 0.59 apart (difftap.3 between the diffusion ends), 0.10 more than two
# least steps
# with the p and n inverter devices at opposite ends the rows skip two columns, 2.58 + 0.20 = 2.78
# otherwise the inverter column stands at one end, then a column empty in both rows, then the S and
# SN transmission gates in either order, whose p devices (and whose n devices) share Y in the gap
# between them and leave A0 or A1 in both rows of each outer gap
# with the gate pitch between the two gates this comes to 2.58 + 0.10 + 0.02 = 2.70, leaving 0.06
# Y has no pad, and its only strips lie in its own gap, on track 5 and on tracks 10 and 11
# its pin runs from one of them into a neighbouring gate column on the same track, and the outer gap
# beyond holds a strip of A0 or A1 on that track, so that step, which lies outside both pairs above,
# takes the li1 pitch of 0.37, 0.125 more than the least step, and 6 sites have no layout
# 7 sites (3.22) hold the layout below, with gap k on x-column 2k from the left; it was checked
# against the width model by a solver that held every li1 and met1 node and every mcon fixed
# the gate columns hold XP1 and XN0 (SN), XP0 and XN1 (S), nothing, then XP2 and XN2 (S), and gaps
# 0 to 4 hold A1 over A0, Y over Y, A0 over A1, SN over VGND and VPWR over SN
# steps of 0.245, 0.37, 0.37, 0.37, 0.245, 0.345, 0.245 and 0.37 make the cell 3.18 wide
# Y runs on li1 up gap 1 from track 5 to 11, 0.37 from both pads, and its pin runs on track 11 into
# the S gate column
# S joins its pads on li1 along track 7, which carries on into gap 4 for its pin
# A0 runs on li1 from its n strip along track 3 to an mcon in gap 1, on met1 up to track 7 and over
# to an mcon on track 8 of gap 2 (0.37 from the S pad), then on li1 up to its p strip, and its pin
# runs on track 10 into the S gate column
# A1 runs on li1 from its p strip up gap 0 and along track 14 to an mcon on track 13 of gap 3, on
# met1 over to gap 4, down to track 9, back into gap 3, down to track 3 and over to an mcon below
# its n strip in gap 2, and its pin runs on track 5 into the S gate column
# SN runs on li1 from its pad along track 7 to an mcon in gap 0, where met1 climbs to track 13,
# crosses to gap 2, drops to track 12 and ends at an mcon on track 11 of the inverter's p strip
# the same met1 drops to an mcon on track 2 of gap 0, from which li1 runs along track 1 to gap 2, up
# to track 2 and along it to an mcon in gap 3, and met1 goes on along track 2 to gap 4 and up to an
# mcon on track 4 at the inverter's n strip
# VPWR climbs gap 4 on li1, and VGND runs down gap 3 to track 3, along it to gap 4 and down
[gird_case_muxcore]
transistors = 6
sites = 7
