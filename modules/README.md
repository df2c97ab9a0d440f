# Modules

Inner modules of the composed cells. They are drawn by girdgen in flat mode (`make modules`, into
`build/modules`) and are never library cells, so they have no LEF, no Liberty and no sign-off of their
own. Each leaves a band of met1 tracks free across its width (`free_met1_tracks`), over which the
composition routes nets between modules. `build/modules/gen/MODULE.json` names the band.

| module | function | devices | sites | free met1 tracks |
|---|---|---|---|---|
| `gird_mux2core` | Y = S ? A1 : A0, two transmission gates and the select inverter | 6, each 0.65 um | 10 | 3 |

The width of `gird_mux2core` is proven least in the routing style with objectives 1 and 2 and its band
of three tracks (the run in *Generator effort*). Its Y is a bare transmission-gate output, so a cell
that uses it restores Y before a pin.
