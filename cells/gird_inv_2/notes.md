# gird_inv_2

Inverter of drive 2, Y = !A, drawn as two fingers on each side that share the output diffusion.

| device | model | w (um) | contacts stacked |
|---|---|---|---|
| XP0, XP1 | sky130_fd_pr__pfet_01v8 | 1.00 | 3 (tracks 10 to 12) |
| XN0, XN1 | sky130_fd_pr__nfet_01v8 | 0.65 | 2 (tracks 4 and 5) |

The widths are those of the kit's inverter of the same drive, so the two can be compared arc for arc.
Both lie above 0.59 um, the least width at which two diffusion contacts stack along the gate, so every
source and drain connection takes at least two contacts at no cost in width.
