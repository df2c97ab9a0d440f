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

The arc bench (`char/arcs.py`) runs the extracted cell and the kit's `sky130_fd_sc_hd__inv_2`, extracted
by the same `signoff extract`, with an ideal 100 ps ramp on A and 5 fF on Y. The figures are from the
run of `make kit-bench` that wrote `reports/kit-bench.md`. Energy is per input edge, load included.

| figure | corner | gird_inv_2 | sky130_fd_sc_hd__inv_2 | ratio |
|---|---|---:|---:|---:|
| worst delay (ps), A fall to Y rise | tt | 51.9 | 59.2 | 0.88 |
| worst delay (ps), A fall to Y rise | ss | 61.9 | 74.1 | 0.84 |
| mean delay (ps) | tt | 45.2 | 47.0 | 0.96 |
| energy from VPWR (fJ) | tt | 14.95 | 12.41 | 1.20 |
| energy from A (fJ) | tt | 8.73 | 7.60 | 1.15 |
| leakage, mean of both states (nW) | tt | 0.511 | 0.009 | 54 |
| area (um2) | | 12.51 | 3.75 | 3.33 |

Both cells have two nfets of 0.65 um and two pfets of 1.0 um. The extracted wiring capacitance on Y is
1.230 fF in ours against 0.493 fF in the kit's, which is part of the higher energy. The pull-ups are the standard `sky130_fd_pr__pfet_01v8`, where the kit's are the
high-threshold `pfet_01v8_hvt`, so with A high the cell leaks 1.015 nW against the kit's 0.012 nW. With A
low both leak 0.007 nW through their nfets.
