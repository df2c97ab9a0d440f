# gird_mux2_1

Y = S ? A1 : A0, from two transmission gates and a select inverter, with two inverters that restore
the output.

| port | direction | function |
|---|---|---|
| A0 | input | passed to Y while S = 0 |
| A1 | input | passed to Y while S = 1 |
| S | input | select |
| Y | output | S ? A1 : A0 |

## Circuit

XP0/XN0 pass A0 to the inner node M while S = 0, and XP1/XN1 pass A1 while S = 1. XP2/XN2 invert S to
SN for the gates that need it. M drives the inverter XP3/XN3, whose output MN drives the output inverter
XP4/XN4, so Y is a restored output of the cell's own drive and no transmission gate reaches a pin. A
chain of bare transmission-gate outputs across cells has a delay that grows with the square of its
length, which the Liberty arc of one cell cannot show. The first six devices are the bare mux core,
which the compressors use as an inner module (`modules/gird_mux2core`).

| device | role | model | w (um) |
|---|---|---|---|
| XP0, XP1 | transmission gates | sky130_fd_pr__pfet_01v8 | 0.65 |
| XN0, XN1 | transmission gates | sky130_fd_pr__nfet_01v8 | 0.65 |
| XP2 | select inverter | sky130_fd_pr__pfet_01v8 | 0.65 |
| XN2 | select inverter | sky130_fd_pr__nfet_01v8 | 0.65 |
| XP3 | first restoring inverter | sky130_fd_pr__pfet_01v8 | 0.65 |
| XN3 | first restoring inverter | sky130_fd_pr__nfet_01v8 | 0.65 |
| XP4 | output inverter | sky130_fd_pr__pfet_01v8 | 1.00 |
| XN4 | output inverter | sky130_fd_pr__nfet_01v8 | 0.65 |

Every device is 0.65 um or wider, above the 0.59 um at which two diffusion contacts stack along the
gate at no cost in width. The transmission gates and the inner inverters load only the cell itself, so
the least such width serves. The output inverter has the sizes of the kit's drive-1 output stage.

## Layout

The cell is 15 sites wide (6.90 by 5.44 um, 37.54 um^2), against 9 sites (4.14 by 2.72 um, 11.26 um^2)
for `sky130_fd_sc_hd__mux2_1`. The placement is fixed in `gird_mux2_1.toml`. It was taken from a layout
that girdgen drew in the routing style at 15 sites with objectives 1 and 2, because the width search
does not finish within a budget that CI can hold (see *Generator effort*). girdgen routes the fixed
placement with objectives 1 and 2 in about 24 million rlimit. Every one of its 42 connections that can
take two contacts has two (19 diffusion, 7 poly, 16 mcon), and no li1 or met1 spacing stands at the
kit minimum. The width is therefore the width of that placement, not a proven least width.

## Chained stages

`bench/mux_chain/run.py` drives four `gird_mux2_1` in series through A0 (S low) and one alone, each
loaded by the A0 input of one more, on the extracted netlists at tt. It prints the delay of one stage,
of the chain, and their ratio to four stages. `tests/test_mux_chain.py` holds the ratio within 15% and
shows that the same bench with the bare core in the mux's place exceeds it.

| run | stage fall (ps) | chain fall (ps) | ratio | stage rise (ps) | chain rise (ps) | ratio |
|---|---:|---:|---:|---:|---:|---:|
| `gird_mux2_1` | 142.96 | 616.86 | 1.079 | 150.80 | 639.89 | 1.061 |
| bare core (`modules/gird_mux2core` schematic) | 15.05 | 97.23 | 1.615 | 16.86 | 163.00 | 2.417 |

Both runs are `python3 bench/mux_chain/run.py --extracted FOLDER`, with FOLDER `build/extracted` and
then a folder that holds the extracted `gird_inv_2` beside the core's schematic under the mux's name.
