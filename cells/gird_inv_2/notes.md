# gird_inv_2

Inverter of drive 2, Y = !A, drawn as two fingers on each side.

| device | model | w (um) | contacts stacked |
|---|---|---|---|
| XP0, XP1 | sky130_fd_pr__pfet_01v8 | 1.00 | 3 (tracks 10 to 12) |
| XN0, XN1 | sky130_fd_pr__nfet_01v8 | 0.65 | 2 (tracks 4 and 5) |

The widths are those of the kit's inverter of the same drive, so the two can be compared arc for arc.
Both lie above 0.59 um, the least width at which two diffusion contacts stack along the gate, so every
source and drain connection takes at least two contacts at no cost in width.

## Layout

The cell is 5 sites wide (2.30 by 5.44 um). Figures below are taken from `mag/gird_inv_2.mag`, and track
k has its centre at y = 0.17 + 0.34 k um. Each row is one diffusion from x = 0.275 to 2.02 um, crossed
by the two gates of A, and the three strips of each row hold the nets below.

| column | x (um) | n row, y 1.345 to 1.995 | p row, y 3.445 to 4.445 |
|---|---|---|---|
| left strip | 0.275 to 0.715 | VGND | Y |
| gate | 0.715 to 0.865 | A | A |
| middle strip | 0.865 to 1.455 | Y | VPWR |
| gate | 1.455 to 1.605 | A | A |
| right strip | 1.605 to 2.02 | VGND | Y |

The n fingers share their output diffusion Y and the p fingers share VPWR. The diffusion contacts are
centred at x = 0.42, 1.16 and 1.875 um, two in each n strip and three in each p strip. The VGND strips
run down on li1 to the ground rail and the VPWR strip runs up to the power rail.

Between the rows each gate widens into a poly pad 0.27 by 0.67 um (y = 2.385 to 3.055) with two poly
contacts, on tracks 7 and 8 (y = 2.55 and 2.89). A li1 run on track 8 joins the two pads. The pin A is
the li1 run on track 7 from x = 1.075 to 1.96 um, which takes in the right pad's contact on that track,
with its label at (1.61, 2.55). A has no mcon.

Y is made of three li1 pieces, each tied to met1 by two mcons stacked two tracks apart in one column:
the left p strip, which runs from track 12 down to track 7 (mcons on tracks 7 and 9, x = 0.42), the
right p strip (tracks 9 and 11, x = 1.875) and the middle n strip, which runs down to track 2 (tracks 2
and 4, x = 1.16). The mcons on tracks 4 and 11 stand on diffusion contacts. A met1 bar on track 9 joins
the two p pieces, and a met1 strap 0.14 um wide runs from it down to the n pair, across the A run
without a contact. The pin Y is the li1 run on track 12 from x = 0.335 to 0.875 um, with its label at
(0.69, 4.25). Each rail is 0.62 um of met1 over 0.34 um of li1, joined by five mcons at x = 0.23, 0.69,
1.15, 1.61 and 2.07 um.

## Against the kit

The extracted cell (`build/extracted/gird_inv_2.spice`, with the drawn diffusion areas and Magic's
coupling capacitances but no resistance) and the schematic of `sky130_fd_sc_hd__inv_2` were run through
one testbench (`bench/inv2_kit/`) by `make inv2-kit`. The conditions are the tt models of
`libs.tech/combined`, 1.80 V, 25 C and 5 fF from Y to ground. A is driven by an ideal linear ramp from 0
to 1.8 V in 100 ps (80 ps from 10 to 90 %) with a period of 1 ns, and VPB and VNB are tied to VPWR and
VGND. Delays run from 50 % of A to 50 % of Y in the second period, and the energy is VDD times the
charge drawn from the VPWR source, which also feeds VPB, over that period. Areas are the LEF sizes.

| figure | gird_inv_2 | sky130_fd_sc_hd__inv_2 | ratio |
|---|---:|---:|---:|
| tpLH (ps) | 51.7 | 55.5 | 0.93 |
| tpHL (ps) | 38.6 | 32.5 | 1.19 |
| energy per cycle (fJ) | 29.65 | 21.70 | 1.37 |
| area (um2) | 12.512 | 3.754 | 3.33 |

The kit's schematic carries neither diffusion areas nor wiring, so its figures leave out what the
extraction puts on our Y. Its pull-ups are the high-threshold `sky130_fd_pr__pfet_01v8_hvt`, where ours
are the standard `sky130_fd_pr__pfet_01v8`.

Two checks are made in the same run. The energy is held to a hand figure, (C_load + C_Y) VDD^2, where
C_Y is the sum of the capacitors on Y in the netlist, 1.094 fF in ours and none in the kit's, with the
one to A counted twice because A swings the other way. The drain junctions on Y (areas and perimeters
from the netlist, zero-bias capacitance, grading and potential from the model card, taken from 0 to
1.8 V) and the gate-drain overlap (cgdo + cgdl + cf per width, counted twice) are added to it. The short
circuit current while A ramps and the channel charge are left out. They come to 0.56 fJ in ours and
2.40 fJ in the kit, and the measured figure must lie 0.9 to 1.25 times the hand figure. The delays are held
to a second deck that runs each cell once with its nfets removed and once with its pfets removed. Each
half can move Y in one direction only, so its delay belongs to that edge, and the full cell, which adds
contention and the drain of the other half, must take 1.0 to 1.3 times as long. Swapped edges would give
0.81 and 1.53 in ours.

| check | gird_inv_2 | sky130_fd_sc_hd__inv_2 |
|---|---:|---:|
| C_load VDD^2 (fJ) | 16.20 | 16.20 |
| wiring on Y (fJ) | 4.30 | 0 |
| drain junctions on Y (fJ) | 5.56 | 0 |
| gate-drain overlap (fJ) | 3.03 | 3.10 |
| energy by hand (fJ) | 29.09 | 19.30 |
| measured over hand | 1.019 | 1.125 |
| rise with the nfets removed (ps) | 47.8 | 52.0 |
| tpLH over that rise | 1.08 | 1.07 |
| fall with the pfets removed (ps) | 33.7 | 29.0 |
| tpHL over that fall | 1.15 | 1.12 |
