# Generator effort cases

These cells measure how much solver effort girdgen spends as the transistor count grows and as the widths within a row start to differ. They are drawn with the library's template and read in the same formats as a library cell, but they are not part of the library. The measurement and its report are made by scripts/gen_effort.py.

| Case | Transistors | Widths (um) | Function |
|---|---:|---|---|
| gird_case_nand2 | 4 | nfet 0.65, pfet 1.0 | Y = !(A & B) |
| gird_case_aoi21 | 6 | nfet 0.65, pfet 1.0 | Y = !((A1 & A2) \| B1) |
| gird_case_oai21 | 6 | nfet 0.65, pfet 1.0 | Y = !((A1 \| A2) & B1) |
| gird_case_aoi21_mixed | 6 | nfet 0.42 and 0.65, pfet 0.42 and 1.0 | Y = !((A1 & A2) \| B1) |
| gird_case_oai21_mixed | 6 | nfet 0.42 and 0.65, pfet 0.42 and 1.0 | Y = !((A1 \| A2) & B1) |
| gird_case_xnx2core | 10 | nfet 0.42 and 0.65, pfet 0.42 and 1.0 | X = A ^ B, XN = !(A ^ B) |
| gird_case_xor2s | 16 | nfet 0.42 and 0.65, pfet 0.42 and 1.0 | Y = A ^ B |
| gird_case_einv | 4 | nfet 0.65, pfet 1.0 | Z = !A while TE = 1 and TEB = 0, else high impedance |

In the mixed cases the series stack and the device that every path of the other network crosses are drawn wide, and the lone or parallel devices are drawn at the least width. The SPICE deck of each mixed case names its wide and narrow devices.

gird_case_xnx2core passes A and B through pfets to the XOR node NX and through nfets to the XNOR node NXN. A feedback nfet gated by NXN pulls NX fully down, and a feedback pfet gated by NX pulls NXN fully up, so neither node is left at a threshold drop. Its deck lists the node values for all four input pairs. gird_case_xor2s is the static form, with input inverters, an AOI22 and an output inverter of two fingers.

The rlimit of each stage is 50 million for the cases of 4 and 6 transistors, 200 million for gird_case_xnx2core and 1000 million for gird_case_xor2s.

gird_case_einv is the smallest case with a split gate. Its enable pfet (gated by TEB) and enable nfet
(gated by TE) stand in one column whose poly is cut between the rows, and the inner nets on either side
share diffusion without a contact, so the two pads reach their pins through that gap.
