# Generator trials of the routing repair

These trials were measured while the routing style was built and were not kept. Each ran a scratch
build of girdgen's library at commit d94f55d (one z3 thread, fixed seeds, the case's settings unless a
figure says otherwise) through a small driver outside the repository that asks one or more widths of
one case. The driver and the scratch variants were not kept, so the figures below are the record of
those runs and cannot be repeated from the tree. rlimit counts are z3's for the whole context.

## Search variants on the six-transistor modules

| trial | case | with the trial | as landed |
|---|---|---|---|
| a swap of two ports of one direction that leaves the netlist as it is (A and B) gives every layout a twin, and the twin whose first moved device stands further right is cut | `gird_case_xnx2pass` | 11 sites, contacts 175 M, margin 122 M | 11 sites, contacts 139 M, margin 139 M |
| one model with the columns of the widest width and each width an assumption, so learned clauses carry from width to width | `gird_case_xnx2pass` | 228 M over widths 7 to 11 | 278 M |
| the same | `gird_case_muxcore` | 262 M over widths 6 to 10 | 169 M |
| objectives 1 and 2 asked together from the first width, without the contacts stage | `gird_case_muxcore`, 9 sites | unsat in 129 M | unsat in 50 M, after the contacts stage found a layout there |
| the same | `gird_case_xnx2pass`, 10 sites | unsat in 249 M | unsat in 117 M, after the contacts stage |
| every placement of the width listed in turn, each routed with its placement as assumptions, and the unsat core added back as a cut | `gird_case_muxcore`, 8 sites | 2,124 placements, 41.6 M, cores of about 13 literals | unsat in 22 M |

The width's placements alone number 3,012 for `gird_case_muxcore` at 8 sites, 15,076 at 9 sites, and
6,460 and 48,460 for `gird_case_xnx2pass` at 9 and 10 sites, so the joint problem refutes a width in a
few thousand rlimit a placement, and the cost grows about five times with each site.

## Restrictions of the style

These ran in the driver that keeps one model across widths (the second row of the table above), so
their effort is set beside that driver's own figures, 263 M for `gird_case_muxcore` and 228 M for
`gird_case_xnx2pass`.

| restriction | `gird_case_muxcore` | `gird_case_xnx2pass` |
|---|---|---|
| li1 trunks only on tracks 6 to 9 | 11 sites (10 as landed) | 11 sites, as landed |
| risers on li1 only | no layout up to 12 sites | no layout up to 13 sites |
| no pad joined directly along an li1 trunk | 10 sites, 310 M | 11 sites, 223 M |

## z3 settings on the xnx2 core

`gird_case_xnx2core` at 11 sites with objective 1 is refuted in 79.9 M as landed. With
`sat.phase=always_false` it took 72.6 M, with `sat.restart=geometric` 68.6 M, with `sat.restart=luby`
79.6 M, and with the totalizer or sorting encodings of pseudo-Boolean constraints it was undecided at
300 M. None changes the order of the effort.

## Compact pass pair

The xnx2 pass pairs share their outputs in the least placement (B, XP1, NX, XP2, A in the p row and B,
XN1, NXN, XN2, A in the n row, with the A and B gates aligned). Held fixed at gate columns 0 and 1, 1
and 2, 2 and 3, or 3 and 4 of `gird_case_xnx2core`, with the other devices free, the style refutes it
at 12 to 14 sites in 1.9 M to 11.5 M, with or without objectives, and the general model refutes it
without objectives at 12 and 14 sites in 5.0 M and 5.5 M. A and B must cross there: each pad stands
between two gap columns that hold strips of other nets in both rows, whose strip ends keep li1 of
other nets off tracks 6 and 9, and met1 reaches a pad only through an mcon in a gap column. The pass
pairs therefore stand apart in every layout, which is what widens the xnx2 cases. An mcon and met1 in
the gate column over the pad is the plan's lever for that exit, and it is not drawn yet.

## Output diffusion of gird_inv_2

Both models refute objective 1 at 5 sites for the placement in which the fingers of both rows share Y
(3.2 M and 3.4 M, held fixed). The landed layout shares Y between the n fingers and VPWR between the p
fingers. A preference among the layouts of the least width for fingers that share each output's
diffusion, the p row first, drew the other form, with Y shared between the p fingers and VGND between
the n fingers. Through `make inv2-kit` it moved tpLH from 51.7 to 51.8 ps, tpHL from 38.6 to 38.4 ps and
the energy per cycle from 29.65 to 29.50 fJ, so it was not kept.

## gird_inv_2 after the contact forms

With the two-contact gap class and split gates in the model (step 5), z3 returns a different layout of
`gird_inv_2` at the same 5 sites: each finger on a diffusion of its own, with a column empty in both
rows between the gates (`mag/gird_inv_2.mag`, described in its notes). The layout of step 4, whose n
fingers shared Y and whose p fingers shared VPWR, is still one of the 5-site layouts, but girdgen has no
preference between the two, so the new one was promoted. Through `make inv2-kit` it moved tpLH from 51.7
to 52.0 ps, tpHL from 38.6 to 38.7 ps and the energy per cycle from 29.65 to 29.93 fJ. A preference for
shared output diffusion was not tried again.

## Width searches of gird_xnx2_1 and gird_mux2_1

Both cells are drawn from placements held fixed in their settings, because no width search finished.
Each width below was asked in the routing style with objectives 1 and 2 at their bounds, by a driver
outside the repository that builds girdgen's model of one width from the library at commit 16fd50d and
asks it once (one z3 thread, fixed seeds). The driver was not kept, so these figures are the record of
those runs. The search of `gird_mux2_1` was girdgen's own, on the cell's spice with the settings of a
width search (`placement` 200 M, `contacts` and `margin` 3000 M, `general` 20 M), and gave up at 12 sites
with exit status 3.

| cell | sites | answer | rlimit | wall | peak |
|---|---:|---|---:|---:|---:|
| `gird_xnx2_1` | 12 | unsat | 662 M | 2 min 49 s | |
| `gird_xnx2_1` | 13 | unknown | 4000 M | 19 min 14 s | 231 MB |
| `gird_xnx2_1` | 14 | unknown | 4000 M | 18 min 55 s | 245 MB |
| `gird_xnx2_1` | 15 | unknown | 4000 M | 19 min 27 s | 260 MB |
| `gird_xnx2_1` | 16 | sat, the placement kept | 1085 M | 3 min 52 s | |
| `gird_mux2_1` | 10 | refuted by girdgen's search | 38 M | | |
| `gird_mux2_1` | 11 | refuted by girdgen's search | 361 M | | |
| `gird_mux2_1` | 12 | undecided in girdgen's search | 2601 M, the rest of its 3000 M | 12 min 35 s for the whole search | 526 MB |
| `gird_mux2_1` | 13 | unknown | 4000 M | 18 min 42 s | 245 MB |
| `gird_mux2_1` | 14 | unknown | 4000 M | 18 min 48 s | 255 MB |
| `gird_mux2_1` | 15 | sat, the placement kept | 1098 M | 4 min 9 s | |

Five of these runs shared the machine's cores with each other, so their wall times are long. At the
measured 0.44 to 0.71 s a million rlimit, the undecided widths alone would take more than the 8 minutes
of CI's generation stage for each cell, before any proof.

Runs of the same driver on the cell with 0.42 um feedback devices, at 15 to 18 sites, were stopped
without an answer after a few minutes, when the sizing run of the cell's notes moved the pair to
0.65 um. With 0.65 um every strip of the cell stacks its second contact along the gate, so none needs
the wider gap of two contacts side by side.
