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
k has its centre at y = 0.17 + 0.34 k um. The two gates of A stand at x = 0.61 and 1.735 um with a
column between them that is empty in both rows, so each finger has a diffusion of its own, from x =
0.165 to 1.000 um and from 1.345 to 2.135 um in each row. The strips of each row hold the nets below.

| strip | contact x (um) | n row, y 1.345 to 1.995 | p row, y 3.445 to 4.445 |
|---|---|---|---|
| outer left | 0.31 | Y | VPWR |
| inner left | 0.855 | VGND | Y |
| inner right | 1.49 | VGND | Y |
| outer right | 1.99 | Y | VPWR |

Every strip holds two contacts in the n row and three in the p row, stacked along the gate. The VGND
strips run down on li1 to the ground rail and the VPWR strips run up to the power rail.

Between the rows each gate widens into a poly pad 0.27 by 0.67 um (y = 2.385 to 3.055) with two poly
contacts, on tracks 7 and 8 (y = 2.55 and 2.89), and the pads are joined on li1. The label of A stands
at (1.61, 2.55) on its li1 pin run, and A has no mcon.

Y joins its four strips through met1. The two n strips are each tied to met1 by two mcons stacked two
tracks apart in their own column (tracks 3 and 5 at x = 0.31, tracks 2 and 4 at x = 1.99), and the two
p strips by a pair of mcons side by side on track 12 (x = 0.855 and 1.49). The label of Y stands at
(1.15, 3.57) on its li1 pin run. Each rail is 0.62 um of met1 over 0.34 um of li1, joined by five
mcons at x = 0.23, 0.69, 1.15, 1.61 and 2.07 um.

The layout changed at the contact forms of step 5 (the two-contact gap class and split gates added
variables to the z3 problem), and z3 now returns this layout at the same proven width of 5 sites. The
earlier layout, whose n fingers shared Y and whose p fingers shared VPWR, is one of the layouts of that
width too. girdgen prefers neither, so the extra diffusion of the separate fingers is a cost of the
search that is not an objective (reports/gen-trials.md).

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
| tpLH (ps) | 52.0 | 55.5 | 0.94 |
| tpHL (ps) | 38.7 | 32.5 | 1.19 |
| energy per cycle (fJ) | 29.93 | 21.70 | 1.38 |
| area (um2) | 12.512 | 3.754 | 3.33 |

The kit's schematic carries neither diffusion areas nor wiring, so its figures leave out what the
extraction puts on our Y. Its pull-ups are the high-threshold `sky130_fd_pr__pfet_01v8_hvt`, where ours
are the standard `sky130_fd_pr__pfet_01v8`.

Two checks are made in the same run. The energy is held to a hand figure, (C_load + C_Y) VDD^2, where
C_Y is the sum of the capacitors on Y in the netlist, 1.230 fF in ours and none in the kit's, with the
one to A counted twice because A swings the other way. The drain junctions on Y (areas and perimeters
from the netlist, zero-bias capacitance, grading and potential from the model card, taken from 0 to
1.8 V) and the gate-drain overlap (cgdo + cgdl + cf per width, counted twice) are added to it. The short
circuit current while A ramps and the channel charge are left out. They come to 0.66 fJ in ours and
2.40 fJ in the kit, and the measured figure must lie 0.9 to 1.25 times the hand figure. The delays are held
to a second deck that runs each cell once with its nfets removed and once with its pfets removed. Each
half can move Y in one direction only, so its delay belongs to that edge, and the full cell, which adds
contention and the drain of the other half, must take 1.0 to 1.3 times as long. Swapped edges would give
0.81 and 1.52 in ours.

| check | gird_inv_2 | sky130_fd_sc_hd__inv_2 |
|---|---:|---:|
| C_load VDD^2 (fJ) | 16.20 | 16.20 |
| wiring on Y (fJ) | 4.61 | 0 |
| drain junctions on Y (fJ) | 5.43 | 0 |
| gate-drain overlap (fJ) | 3.03 | 3.10 |
| energy by hand (fJ) | 29.27 | 19.30 |
| measured over hand | 1.022 | 1.125 |
| rise with the nfets removed (ps) | 47.5 | 52.0 |
| tpLH over that rise | 1.09 | 1.07 |
| fall with the pfets removed (ps) | 34.2 | 29.0 |
| tpHL over that fall | 1.13 | 1.12 |
