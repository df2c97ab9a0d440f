<!-- written by char/kit_bench.py (make kit-bench); edits are overwritten -->
# Cells on the arc bench beside the kit's

Every cell below was measured by `char/arcs.py` on the netlist that `signoff extract` writes (C only), GIRD's cells and the kit's alike, so both sides of every ratio come from one extractor. Each input is an ideal ramp of 100 ps from 0% to 100%, every output carries 5 fF, and every arc is measured: each input rising and falling in every state of the other inputs in which an output toggles. Delay runs from the input's 50% to the output's 50%, transition is the output's 20% to 80%. Energy is the mean over input edges of VDD times the charge drawn from VPWR, and from the input sources where they deliver it, in the edge's 4 ns slot, load included. Leakage is the mean over every input state of the VPWR current at the dc operating point, times VDD, and the inputs' share is the power that the input sources deliver there. tt is 1.80 V and 25 C, ss is 1.60 V and 100 C.

| cell | corner | worst delay (ps) | worst arc | mean delay (ps) | worst transition (ps) | energy from VPWR (fJ) | energy from inputs (fJ) | leakage (nW) | leakage from inputs (nW) | area (um^2) |
|---|---|---:|---|---:|---:|---:|---:|---:|---:|---:|
| gird_inv_2 | tt | 51.9 | A fall, no side inputs: Y rise | 45.2 | 39.6 | 14.95 | 8.73 | 0.511 | 0.000 | 12.51 |
| gird_inv_2 | ss | 61.9 | A fall, no side inputs: Y rise | 57.3 | 47.7 | 12.24 | 6.74 | 2.718 | 0.000 | 12.51 |
| sky130_fd_sc_hd__inv_2 | tt | 59.2 | A fall, no side inputs: Y rise | 47.0 | 39.5 | 12.41 | 7.60 | 0.009 | 0.000 | 3.75 |
| sky130_fd_sc_hd__inv_2 | ss | 74.1 | A fall, no side inputs: Y rise | 61.1 | 51.3 | 10.08 | 5.89 | 0.012 | 0.000 | 3.75 |
| gird_xnx2_1 | tt | 770.8 | A fall, B=0: X fall | 325.2 | 459.0 | 41.07 | 27.15 | 0.627 | 0.507 | 40.04 |
| gird_xnx2_1 | ss | 1175.9 | A fall, B=0: X fall | 570.3 | 685.8 | 32.50 | 21.21 | 3.468 | 2.715 | 40.04 |
| sky130_fd_sc_hd__xor2_1 | tt | 188.2 | A fall, B=1: X rise | 151.7 | 173.1 | 19.03 | 7.53 | 0.015 | 0.000 | 8.76 |
| sky130_fd_sc_hd__xor2_1 | ss | 267.8 | A fall, B=1: X rise | 222.5 | 249.2 | 15.44 | 5.80 | 0.026 | 0.000 | 8.76 |
| sky130_fd_sc_hd__xnor2_1 | tt | 183.3 | A fall, B=0: Y rise | 128.8 | 170.3 | 18.04 | 7.95 | 0.017 | 0.000 | 8.76 |
| sky130_fd_sc_hd__xnor2_1 | ss | 259.6 | A fall, B=0: Y rise | 188.5 | 242.8 | 14.60 | 6.13 | 0.022 | 0.000 | 8.76 |
| gird_mux2_1 | tt | 208.0 | S fall, A0=0 A1=1: Y fall | 158.6 | 59.0 | 22.75 | 17.26 | 0.475 | 0.108 | 37.54 |
| gird_mux2_1 | ss | 299.2 | S fall, A0=0 A1=1: Y fall | 229.3 | 77.3 | 18.34 | 13.88 | 2.843 | 0.742 | 37.54 |
| sky130_fd_sc_hd__mux2_1 | tt | 340.7 | S fall, A0=0 A1=1: X fall | 241.0 | 75.8 | 21.25 | 5.31 | 0.022 | 0.000 | 11.26 |
| sky130_fd_sc_hd__mux2_1 | ss | 580.4 | S fall, A0=0 A1=1: X fall | 402.9 | 119.3 | 17.04 | 4.06 | 0.024 | 0.000 | 11.26 |

## Ratios

Each ratio is the GIRD cell's figure over the kit cell's. The energy-delay product at ss is the worst delay at ss times the energy per edge at ss, from VPWR and from the inputs.

| GIRD cell | kit cell | worst delay tt | worst delay ss | energy tt | energy-delay product ss (ps fJ) | energy-delay ss | leakage tt | area |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| gird_inv_2 | sky130_fd_sc_hd__inv_2 | 0.88 | 0.84 | 1.18 | 1175 against 1183 | 0.99 | 54.4 | 3.33 |
| gird_xnx2_1 | sky130_fd_sc_hd__xor2_1 | 4.10 | 4.39 | 2.57 | 63161 against 5688 | 11.10 | 40.5 | 4.57 |
| gird_xnx2_1 | sky130_fd_sc_hd__xnor2_1 | 4.21 | 4.53 | 2.63 | 63161 against 5380 | 11.74 | 37.2 | 4.57 |
| gird_mux2_1 | sky130_fd_sc_hd__mux2_1 | 0.61 | 0.52 | 1.51 | 9642 against 12243 | 0.79 | 21.6 | 3.33 |

## Under the weakest driver

The same cells with each input driven through the weakest inverter that drives a pin of the library (p 1.0 um, n 0.65 um, the output stage of gird_mux2_1, drawn as a schematic with its supply apart), its input ramped as above. Delay runs from the cell's own input pin, so a pass device that loads its driver shows here. The energy from the inputs is the drivers' supply.

| cell | corner | worst delay (ps) | worst arc | ideal ramp (ps) | weak / ideal | energy from VPWR (fJ) | energy from the drivers (fJ) |
|---|---|---:|---|---:|---:|---:|---:|
| gird_inv_2 | tt | 41.4 | A fall, no side inputs: Y rise | 51.9 | 0.80 | 15.11 | 11.03 |
| gird_inv_2 | ss | 60.5 | A rise, no side inputs: Y fall | 61.9 | 0.98 | 12.44 | 8.81 |
| sky130_fd_sc_hd__inv_2 | tt | 46.7 | A fall, no side inputs: Y rise | 59.2 | 0.79 | 12.63 | 9.94 |
| sky130_fd_sc_hd__inv_2 | ss | 68.8 | A fall, no side inputs: Y rise | 74.1 | 0.93 | 10.33 | 7.92 |
| gird_xnx2_1 | tt | 802.7 | A fall, B=0: X fall | 770.8 | 1.04 | 46.73 | 30.15 |
| gird_xnx2_1 | ss | 1222.1 | A fall, B=0: X fall | 1175.9 | 1.04 | 37.12 | 25.32 |
| sky130_fd_sc_hd__xor2_1 | tt | 184.6 | B rise, A=0: X rise | 188.2 | 0.98 | 19.17 | 9.34 |
| sky130_fd_sc_hd__xor2_1 | ss | 277.2 | B rise, A=0: X rise | 267.8 | 1.04 | 15.50 | 7.47 |
| sky130_fd_sc_hd__xnor2_1 | tt | 172.7 | A fall, B=0: Y rise | 183.3 | 0.94 | 18.18 | 9.64 |
| sky130_fd_sc_hd__xnor2_1 | ss | 255.6 | A fall, B=0: Y rise | 259.6 | 0.98 | 14.66 | 7.71 |
| gird_mux2_1 | tt | 214.1 | S fall, A0=0 A1=1: Y fall | 208.0 | 1.03 | 22.68 | 18.19 |
| gird_mux2_1 | ss | 326.4 | S fall, A0=0 A1=1: Y fall | 299.2 | 1.09 | 18.25 | 14.86 |
| sky130_fd_sc_hd__mux2_1 | tt | 336.6 | S rise, A0=1 A1=0: X fall | 340.7 | 0.99 | 21.42 | 6.45 |
| sky130_fd_sc_hd__mux2_1 | ss | 582.0 | S rise, A0=1 A1=0: X fall | 580.4 | 1.00 | 17.12 | 5.17 |

## The kit's cells, extracted and as drawn in its schematic

| kit cell | corner | worst delay extracted (ps) | worst delay schematic (ps) | extracted / schematic | energy extracted (fJ) | energy schematic (fJ) |
|---|---|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd__fa_1 | tt | 607.9 | 376.9 | 1.61 | 43.59 | 30.45 |
| sky130_fd_sc_hd__fa_1 | ss | 1051.3 | 630.0 | 1.67 | 34.44 | 23.75 |
| sky130_fd_sc_hd__inv_2 | tt | 59.2 | 55.4 | 1.07 | 20.01 | 17.47 |
| sky130_fd_sc_hd__inv_2 | ss | 74.1 | 68.6 | 1.08 | 15.97 | 13.89 |
| sky130_fd_sc_hd__mux2_1 | tt | 340.7 | 244.8 | 1.39 | 26.56 | 19.28 |
| sky130_fd_sc_hd__mux2_1 | ss | 580.4 | 405.7 | 1.43 | 21.09 | 15.06 |
| sky130_fd_sc_hd__xnor2_1 | tt | 183.3 | 157.1 | 1.17 | 25.99 | 20.87 |
| sky130_fd_sc_hd__xnor2_1 | ss | 259.6 | 219.1 | 1.19 | 20.72 | 16.47 |
| sky130_fd_sc_hd__xor2_1 | tt | 188.2 | 157.2 | 1.20 | 26.56 | 21.06 |
| sky130_fd_sc_hd__xor2_1 | ss | 267.8 | 219.3 | 1.22 | 21.24 | 16.60 |

## The bench against the kit's Liberty

The kit's Liberty gives delays at an input slew of 0.1 ns between 20% and 80% (OpenSTA, `report_dcalc`, 5 fF on each output). A straight ramp with that slew takes 166.7 ps from 0% to 100%, and the bench is run on the extracted kit cell with that ramp. The bench must stand within 15% of the Liberty at tt; ss is shown for reference.

| kit cell | corner | Liberty worst (ps) | bench worst (ps) | bench / Liberty | bench at 100 ps (ps) | that / Liberty |
|---|---|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd__fa_1 | tt | 560.6 | 618.6 | 1.104 | 607.9 | 1.085 |
| sky130_fd_sc_hd__fa_1 | ss | 1165.7 | 1063.5 | 0.912 | 1051.3 | 0.902 |
| sky130_fd_sc_hd__inv_2 | tt | 69.0 | 77.1 | 1.118 | 59.2 | 0.857 |
| sky130_fd_sc_hd__inv_2 | ss | 90.6 | 93.8 | 1.036 | 74.1 | 0.817 |
| sky130_fd_sc_hd__mux2_1 | tt | 340.5 | 354.1 | 1.040 | 340.7 | 1.001 |
| sky130_fd_sc_hd__mux2_1 | ss | 739.8 | 595.8 | 0.805 | 580.4 | 0.785 |
| sky130_fd_sc_hd__xnor2_1 | tt | 199.9 | 198.8 | 0.994 | 183.3 | 0.917 |
| sky130_fd_sc_hd__xnor2_1 | ss | 308.6 | 276.8 | 0.897 | 259.6 | 0.841 |
| sky130_fd_sc_hd__xor2_1 | tt | 194.2 | 204.5 | 1.053 | 188.2 | 0.969 |
| sky130_fd_sc_hd__xor2_1 | ss | 322.9 | 286.0 | 0.886 | 267.8 | 0.829 |
