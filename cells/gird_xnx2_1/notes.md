# gird_xnx2_1

X = A xor B and XN = A xnor B, from a pass network with a feedback pair and two output inverters.

| port | direction | function |
|---|---|---|
| A, B | input | drive the pass devices' gates and their sources, each from an output stage at least as strong as an inverter of `sky130_fd_pr__pfet_01v8` 1.0 um and `sky130_fd_pr__nfet_01v8` 0.65 um |
| X | output | A xor B |
| XN | output | A xnor B |

The least driver of A and B is the output stage of `gird_mux2_1`. When the inputs come to differ, the
driver of the rising input must source the current of a pass pfet against the feedback nfet XN3, and
the driver of the low input must sink against the feedback pfet XP3, both still on from the old state.
Weaker drivers, such as the kit's `nor3_1`, `nor4_1` and `and2_0`, can lose that fight and leave the
cell latched with the wrong output. The Liberty gives A and B as plain input pins, so STA does not see
this limit.

## Circuit

The pfets XP1 and XP2 pass A or B to the XOR node NX, and the nfets XN1 and XN2 pass them to the XNOR
node NXN. A pfet passes a 0 only to a threshold above ground, and an nfet passes a 1 only to a threshold
below VDD, so the feedback nfet XN3 (gated by NXN) pulls NX fully low and the feedback pfet XP3 (gated by
NX) pulls NXN fully high. The inverters XP4/XN4 and XP5/XN5 drive X from NXN and XN from NX, so no pass
node reaches a pin. NX and NXN are labelled in the layout, so a testbench can probe them as
`xdut.nx` and `xdut.nxn`.

| device | role | model | w (um) |
|---|---|---|---|
| XP1, XP2 | pass to NX | sky130_fd_pr__pfet_01v8 | 1.00 |
| XN1, XN2 | pass to NXN | sky130_fd_pr__nfet_01v8 | 0.65 |
| XP3 | feedback, NXN high | sky130_fd_pr__pfet_01v8 | 0.65 |
| XN3 | feedback, NX low | sky130_fd_pr__nfet_01v8 | 0.65 |
| XP4, XP5 | output inverters | sky130_fd_pr__pfet_01v8 | 1.00 |
| XN4, XN5 | output inverters | sky130_fd_pr__nfet_01v8 | 0.65 |

## Sizing

The pass devices must overpower the feedback pair whenever the inputs change, and the feedback pair
must complete the weak level that a pass device leaves. The sizes set both the swing and the delay. They
were chosen with `python3 bench/xnx2_sizing/run.py --corner ss`, which runs the schematic at ss (1.60 V,
100 C) with inverter drivers of drive 2 on A and B and two such inverters on each output, through every
ordered change of the four input states in 5 ns phases. Each row gives the pass levels 50 ps before the
end of each phase and the slowest delay from A or B to X or XN over the eight single changes.

| sizes (ss) | pass p | pass n | feedback p | feedback n | high_min_frac | low_max_frac | nxn_ab11_frac | worst_delay_ps |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| chosen | 1.0 | 0.65 | 0.65 | 0.65 | 1.000 | 0.000 | 1.000 | 564 |
| feedback 0.42 | 1.0 | 0.65 | 0.42 | 0.42 | 1.000 | 0.000 | 1.000 | 832 |
| feedback 1.0 | 1.0 | 0.65 | 1.0 | 1.0 | 1.000 | 0.000 | 1.000 | 462 |
| feedback 1.3 | 1.0 | 0.65 | 1.3 | 1.3 | 1.000 | 0.000 | 1.000 | 437 |
| feedback 1.6 | 1.0 | 0.65 | 1.6 | 1.6 | 0.057 | 0.759 | 1.000 | 16 of 16 outputs never switch |
| pass 0.65 / 0.42 | 0.65 | 0.42 | 0.65 | 0.65 | 1.000 | 0.000 | 1.000 | 689 |

The slowest change ends with a pass node near a threshold from its rail, which the feedback pair then
completes, so a stronger pair is faster until it holds the nodes against the pass devices. At 1.6 um the
pair wins and no output switches. The feedback devices are 0.65 um, 2.5 times below that failure, and at
the plan's 0.42 um the worst delay is 832 ps (the plan's schematic run gave about 0.9 ns). At 0.65 um
every device of the cell lies above 0.59 um, where two diffusion contacts stack along the gate at no
cost in width. At tt (`--corner tt`) the chosen sizes give a worst delay of 382 ps.

## Layout

The cell is 16 sites wide (7.36 by 5.44 um, 40.04 um^2), against 7 sites (3.22 by 2.72 um, 8.76 um^2)
for `sky130_fd_sc_hd__xor2_1`. The placement is fixed in `gird_xnx2_1.toml`. It was taken from a layout
that girdgen drew in the routing style at 16 sites with objectives 1 and 2, because the width search
does not finish within a budget that CI can hold (see *Generator effort*). girdgen routes the fixed
placement with objectives 1 and 2 in about 24 million rlimit. Every one of its 43 connections that can
take two contacts has two (19 diffusion, 7 poly, 17 mcon), and no li1 or met1 spacing stands at the
kit minimum. The width is therefore the width of that placement, not a proven least width.

## Swing

`benches/xnx2_swing.sp` is signoff's bench `xnx2_swing` on the extracted cell at tt and ss. Inputs
come through `gird_inv_2` drivers, X and XN each drive two `gird_inv_2` inputs, and the bench takes every
ordered change of A and B once (0 1 0 2 0 3 1 2 1 3 2 3 0, with the state as 2A + B). Each node is
judged at the end of each phase against the value that it should hold there. `high_min_frac` and
`low_max_frac` are held by the rows `xnx2_swing_high` (at least 0.9) and `xnx2_swing_low` (at most 0.1),
and `nxn_ab11_frac` gives NXN at the first A = B = 1 phase.

| corner | high_min_frac | low_max_frac | nxn_ab11_frac |
|---|---:|---:|---:|
| tt | 0.999994 | 2.0e-06 | 1 |
| ss | 0.999992 | 6.5e-06 | 1 |

These are from `signoff run signoff/gird.toml` on the cell as committed (`build/signoff/gird/spec/values.csv`
and the bench's run logs).

Without its feedback pair (`tests/faults/xnx2_no_feedback.patch`) the cell still matches its schematic,
and only the swing rows fail. At A = B = 1, NXN then stands a threshold below VDD, and
`bench/xnx2_hand/run.py` compares that level with one pass nfet of 0.65 um charging the node's extracted
capacitance for the same 5 ns phase. `tests/test_fault_xnx2.py` holds the two within 10% at tt and ss.

## Corners

The Liberty and the Verilog delays hold at tt (1.8 V, 25 C) and ss (1.6 V, 100 C) only, and no other
temperature or supply is claimed. The cell is slower cold, so the ss Liberty does not bound its delay
below 100 C. Its slowest edge leaves NX a pfet threshold above ground, and the feedback pfet XP3 that
must then complete NXN has a gate drive near its own threshold, whose current falls steeply as the
threshold rises in the cold.
