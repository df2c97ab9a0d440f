<!-- written by char/kit_timing.py (make kit-timing); edits are overwritten -->
# Liberty timing beside the kit's

GIRD's Liberty at each corner is read by OpenSTA together with the kit's, and `report_dcalc` gives the delay of every timing arc of each cell with an input slew of 0.1 ns (20% to 80%) on every input and 5 fF on every output. That point is a grid point of GIRD's tables, and the kit's figures are interpolated between its own. The worst arc is the greatest delay over every timing arc of the cell, named by its input and edge, the `when` condition of its timing group where the Liberty gives one, and its output and edge. gird_xnx2_1 drives both X and XN, and its worst arc is taken over both outputs against either kit cell. tt is 1.80 V and 25 C, ss is 1.60 V and 100 C. Each GIRD / kit ratio comes from the OpenSTA session of its corner, named under Runs.

| GIRD cell | kit cell | corner | GIRD worst (ps) | GIRD worst arc | kit worst (ps) | kit worst arc | GIRD / kit |
|---|---|---|---:|---|---:|---|---:|
| gird_inv_2 | sky130_fd_sc_hd__inv_2 | tt | 65.3 | A fall: Y rise | 69.0 | A fall: Y rise | 0.95 |
| gird_inv_2 | sky130_fd_sc_hd__inv_2 | ss | 78.0 | A fall: Y rise | 90.6 | A fall: Y rise | 0.86 |
| gird_xnx2_1 | sky130_fd_sc_hd__xor2_1 | tt | 767.9 | A fall, when !B: X fall | 194.2 | A fall: X rise | 3.95 |
| gird_xnx2_1 | sky130_fd_sc_hd__xor2_1 | ss | 1167.3 | A fall, when !B: X fall | 322.9 | A fall: X fall | 3.61 |
| gird_xnx2_1 | sky130_fd_sc_hd__xnor2_1 | tt | 767.9 | A fall, when !B: X fall | 199.9 | A fall: Y rise | 3.84 |
| gird_xnx2_1 | sky130_fd_sc_hd__xnor2_1 | ss | 1167.3 | A fall, when !B: X fall | 308.6 | A fall: Y rise | 3.78 |
| gird_mux2_1 | sky130_fd_sc_hd__mux2_1 | tt | 224.8 | S fall, when A1 & !A0: Y fall | 340.5 | S rise: X fall | 0.66 |
| gird_mux2_1 | sky130_fd_sc_hd__mux2_1 | ss | 316.2 | S fall, when A1 & !A0: Y fall | 739.8 | S rise: X fall | 0.43 |

## GIRD's Liberty against the arc bench

Each GIRD cell is measured again by `char/arcs.py` on its extracted netlist at the same corner, with an ideal input ramp of 166.7 ps from 0% to 100% (the same 0.1 ns slew from 20% to 80%) and 5 fF on every output. The bench runs every input edge under every side state. The last two columns give the bench's delay for the Liberty's worst arc, in the slowest side state that satisfies its condition. Each Liberty / bench ratio comes from the OpenSTA session of its corner and the arcs.py command of its cell and corner, both named under Runs.

| GIRD cell | corner | Liberty worst (ps) | Liberty worst arc | bench worst (ps) | bench worst arc | Liberty / bench | bench on the Liberty's arc (ps) | Liberty / that |
|---|---|---:|---|---:|---|---:|---:|---:|
| gird_inv_2 | tt | 65.3 | A fall: Y rise | 65.3 | A fall, no side inputs: Y rise | 1.001 | 65.3 | 1.001 |
| gird_inv_2 | ss | 78.0 | A fall: Y rise | 77.9 | A fall, no side inputs: Y rise | 1.001 | 77.9 | 1.001 |
| gird_xnx2_1 | tt | 767.9 | A fall, when !B: X fall | 767.5 | A fall, B=0: X fall | 1.001 | 767.5 | 1.001 |
| gird_xnx2_1 | ss | 1167.3 | A fall, when !B: X fall | 1166.9 | A fall, B=0: X fall | 1.000 | 1166.9 | 1.000 |
| gird_mux2_1 | tt | 224.8 | S fall, when A1 & !A0: Y fall | 224.9 | S fall, A0=0 A1=1: Y fall | 0.999 | 224.9 | 0.999 |
| gird_mux2_1 | ss | 316.2 | S fall, when A1 & !A0: Y fall | 316.3 | S fall, A0=0 A1=1: Y fall | 1.000 | 316.3 | 1.000 |

No cell and corner parts by more than 10% between the two sources. The largest difference is 0.08%, for gird_inv_2 at tt (Liberty / bench 1.0008).

## Table check

For gird_inv_2 at tt, 0.1 ns is entry 3 of index_1 and 0.005 pF is entry 3 of index_2. `report_dcalc` must therefore read row 3, column 3 of cell_rise (0.0653298 ns) and row 3, column 3 of cell_fall (0.0473193 ns). It printed 0.06533 ns for A fall to Y rise and 0.04732 ns for A rise to Y fall. Both are compared on every run, and a difference in the fifth digit stops the report.

## Runs

One OpenSTA session a corner reads both Liberty files and reports every input-to-output pair of every cell. At tt it reads build/lib/gird__tt_025C_1v80.lib and $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib. At ss it reads build/lib/gird__ss_100C_1v60.lib and $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib. The scripts are run from the repository as:

```
sta -no_init -no_splash -exit build/kit-timing/sta/tt/dcalc.tcl
sta -no_init -no_splash -exit build/kit-timing/sta/ss/dcalc.tcl
```

The bench figures come from these commands, one a cell and corner:

```
python3 char/arcs.py --cell gird_inv_2 --corner tt --ramp 1.66667e-10 --load 5f --out build/kit-timing/arcs/gird_inv_2_tt
python3 char/arcs.py --cell gird_inv_2 --corner ss --ramp 1.66667e-10 --load 5f --out build/kit-timing/arcs/gird_inv_2_ss
python3 char/arcs.py --cell gird_xnx2_1 --corner tt --ramp 1.66667e-10 --load 5f --out build/kit-timing/arcs/gird_xnx2_1_tt
python3 char/arcs.py --cell gird_xnx2_1 --corner ss --ramp 1.66667e-10 --load 5f --out build/kit-timing/arcs/gird_xnx2_1_ss
python3 char/arcs.py --cell gird_mux2_1 --corner tt --ramp 1.66667e-10 --load 5f --out build/kit-timing/arcs/gird_mux2_1_tt
python3 char/arcs.py --cell gird_mux2_1 --corner ss --ramp 1.66667e-10 --load 5f --out build/kit-timing/arcs/gird_mux2_1_ss
```
