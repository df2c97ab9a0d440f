# GIRD

GIRD is a library of yield-first arithmetic standard cells for SKY130 (sky130A). Its cells are 16 tracks
tall, so every gate, diffusion and li1 to met1 connection can take a second contact. They are drawn by
`girdgen`, the project's own C++17 generator, which places and routes each cell as one z3 problem and
writes Magic `.mag`.

## Commands

| command | what it does |
|---|---|
| `make` | installs missing packages and the Python venv, builds girdgen, generates every cell, writes GDS and LEF, runs the extraction, routes the sampler block and builds everything else that CI builds |
| `make sampler` | places and routes the sampler block and writes its GDS and tap report under `build/sampler/` |
| `make modules` | generates the inner modules of `modules/` (`build/modules`), which are never library cells |
| `make cases` | generates the cases of `tests/cases/gen` that girdgen proves (`build/cases`), which pytest counts |
| `make test` | runs the contact report on every built cell, then pytest, which runs the girdgen Catch2 tests too |
| `make contacts` | the contact report of the GDS of every cell of `signoff/gird.toml`, read back through Magic (`build/check/contacts.json`); fails on one cut where two fit and on a missing layout |
| `make margins` | the margin figures of the same GDS, read back the same way (`build/check/margins.json`) |
| `make contacts-kit` | writes `reports/contacts-kit.md`, the contact report of eight kit cells beside ours |
| `python3 char/arcs.py --cell CELL` | the arc bench on one cell's extracted netlist at one corner (`--corner`, `--ramp`, `--load`, `--driver`), printing `name = value` lines and writing `build/arcs/CELL_CORNER/arcs.json` |
| `make kit-bench` | runs every logic cell and its nearest kit cells through the arc bench at tt and ss, with the kit's cells extracted by `signoff extract`, and writes `build/kit-bench/kit-bench.md`; fails when the bench strays more than 15% from the kit's Liberty at tt |
| `make characterise` | characterises every logic cell of `signoff/gird.toml` at tt and ss on its extracted netlist (`build/char/CORNER.json`), writes `build/lib/gird__tt_025C_1v80.lib` and `build/lib/gird__ss_100C_1v60.lib` and the Verilog model with specify delays `build/verilog/gird.v` |
| `make kit-timing` | OpenSTA on GIRD's Liberty and the kit's at 0.1 ns and 5 fF, beside the arc bench, written to `build/kit-timing/kit-timing.md` |
| `python3 bench/fa_chain/run.py` | times one transient of two extracted `fa_1` chained through COUT, run as the characteriser runs one, for the budget projection of the compressors |
| `make xnx2-sizing` | runs the xnx2 schematic at ss over six sets of pass and feedback sizes and prints the table of its notes |
| `make mux-chain` | runs four extracted `gird_mux2_1` in series against one at tt and prints both delays and their ratio |
| `make promote` | copies the built `.mag` and LEF views under `build/` to the committed `mag/` and `lef/`, the sampler's tap report to `reports/sampler.md`, the kit bench to `reports/kit-bench.md`, the kit timing to `reports/kit-timing.md`, the Liberty to `lib/` and the Verilog model to `verilog/gird.v` |
| `make signoff` | runs `signoff run signoff/gird.toml` on the built views |
| `.ci/run` | the CI job: installs what it uses, runs `make` (the kit bench, the characteriser and the kit timing in its characterise stage), `make test` and `signoff run` whole, prints the pending list and each stage's time |

Every build step writes under `build/`, which is never committed. `PDK_ROOT` must name the folder that
holds `sky130A`.

## Sign-off

The library is judged by `signoff`, a tool installed on the machine and not part of the project. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on
`signoff/pending` with its reason. No release is cut while that list holds a row.

## Requirements

- g++ with C++17, CMake
- z3 with its C++ API (`libz3-dev`)
- toml++ (`libtomlplusplus-dev`)
- Catch2 3 (`catch2`)
- Boost headers, for Boost.Polygon
- Magic, ngspice, KLayout, OpenROAD (with OpenSTA's `sta`), Icarus Verilog and Yosys on `PATH`
- Python 3.11, with pytest and liberty-parser (with lark, numpy and sympy) in `build/venv`, pinned in
  `requirements.txt`

The plan's first characteriser, lctime, is not served by the registry that this machine reaches, so
`char/` runs ngspice itself and reads and writes Liberty through liberty-parser, the nearest package that
is served. Every other package the plan names is served.

## Cells

| cell | function | sites |
|---|---|---|
| `gird_inv_2` | inverter, Y = !A, drive 2 | 5 |
| `gird_xnx2_1` | X = A xor B, XN = A xnor B, pass network with a feedback pair and output inverters. A and B must each be driven by an output stage at least as strong as an inverter of `pfet_01v8` 1.0 um and `nfet_01v8` 0.65 um (that of `gird_mux2_1`), and weaker drivers, such as the kit's `nor3_1`, `nor4_1` and `and2_0`, can leave the cell latched with the wrong output | 16 |
| `gird_mux2_1` | Y = S ? A1 : A0, transmission gates and two inverters that restore Y | 15 |
| `gird_tap_1` | n-well tie to VPWR, substrate tie to VGND | 2 |
| `gird_fill_1` | rails, wells and implants only | 1 |

A site is 0.46 um by 5.44 um. The width of `gird_inv_2` is the least that girdgen proves once every
connection has two contacts and no li1 or met1 spacing stands at the minimum. The width model alone
gives 4 sites, as a hand count does, and the objectives take the inverter to 5 (the kit's `inv_2` is 3),
which a second z3 solver confirms by refuting 4. `gird_xnx2_1` and `gird_mux2_1` are drawn from placements
held fixed in their settings, each taken from a layout that girdgen drew in the style with both
objectives at that width. Their width searches do not finish within any rlimit that CI's generation
stage can hold, so their widths are those of the placements, not proven least (the notes of each cell
and the pending rows `brief:gen:xnx2_width` and `brief:gen:mux2_width`). The kit's `xor2_1` is 7 sites
and its `mux2_1` is 9, at half our height. Each cell's `notes.md` gives its circuit, sizes and layout.
Each cell also has a functional Verilog model beside its schematic
(`cells/CELL/CELL.v`), which signoff's logic check simulates against the extracted transistors. girdgen
takes every port's direction from the declarations of that model and refuses a cell whose model is
missing or leaves a port undeclared.

## Generator

girdgen places the p and n devices of a flat cell in aligned gate columns and routes it on li1 and
met1 over a grid of gate and gap centres by the 16 tracks. Neighbours in a row share diffusion where
their facing nets agree. Neighbours of unequal widths share it with a notch, 0.355 um from the wider
gate (poly.7 plus the margin), which widens that gate pitch to 0.535 um. A row may leave a column
empty, which breaks its diffusion, and a column empty in both rows may stand between two others,
where it carries wires only. Where the p and n devices of a column take different gate nets (a
transmission gate, an enable pair), the poly is cut between the rows and each device takes its own
gate contact, below and above the well boundary (split gates, *GIRD template*). A diffusion strip of
one contact track takes its second contact side by side in a wider gap of the two-contact class. The
distance between neighbouring columns is taken from a fixed
set of values that the template's rules give (0.245 to 0.52 um), so the whole problem is
pseudo-Boolean and z3 solves it in its SAT core (logic `QF_FD`). The left-right mirror is broken by
holding the first device in the left half, and parallel fingers on the same nets stand in a fixed order.

Routing follows the gate-matrix style of the field (`gen/src/flat_style.cpp`). Each signal net runs
along one horizontal trunk, on one track and one layer, over the columns between its outermost
risers. Each gap column that holds the net's diffusion, or a jog from one of its gate pads, carries
one vertical riser on li1 or on met1, which spans the net's terminals in that column and the trunk's
track. A met1 riser reaches each contact strip and each jog through an mcon, and an mcon joins riser
and trunk where their layers differ. A gate pad joins its net by a jog on a pad track into a gap column
beside it, or directly where an li1 trunk runs along that pad track. A supply's diffusion drops on li1
to its own rail in its own gap column. Every net is therefore connected by construction, and the
problem carries no flows.

The style is complete only within itself, so the width that girdgen proves is the least in the style.
At each width that the style refutes, girdgen first puts the same question to the general model, in
which each net reaches every terminal by a path of its own over the whole grid (Boolean commodity flow,
one flow a terminal, with a rail as the root of a supply). That probe has an rlimit of its own for each
call. A probe that finds a layout draws it, one that answers unsat refutes the width outright, and one
that runs out leaves the width refuted in the style. `build/gen/CELL.json` names the model that decided
each width (`widths`) and the model that drew the layout (`routing`). `girdgen --routing general` runs
the general model alone, which sets the widths of both models side by side in the effort report.

Each port gets a pin, which is a horizontal li1 run on a met1 track that takes in its own pad or
contact strip. The run is two steps long, or one step of at least 0.30 um, so it always holds a pin
column, and the port label is placed on that column. No mcon of the cell stands within the cut
spacing of the run, and one gap node of the run keeps met1 of other nets off its track and the
tracks beside it.

girdgen optimises three objectives in order, and each is proven before the next is fixed:

1. every connection that can take two contacts has two (stage `contacts`),
2. no li1 or met1 spacing between two nets stands at the kit minimum (stage `margin`),
3. the least width in sites.

*GIRD template* (Second contacts, Relaxed margin) gives the geometry, and the forms of a second contact
are the table `[second_contacts]` of `template/gird.toml`, which the contact report reads too. A
diffusion contact is doubled on the next contact track of a device of 0.59 um or more, or side by side
in a gap of the two-contact class. A gate contact is doubled on the two pad tracks, except on a split
gate, whose pads have room for one each. An mcon is doubled by a second one on the same track in the
next gap column (side by side) or two tracks away in the same gap column (stacked), joined on li1 and
met1. The stacked forms cost no width. The bound of each objective
comes from the netlist (every connection doubled, no spacing at the minimum), and each objective is an
assumption of the z3 problem at that bound, so a layout that meets it proves it without an unsat answer.
Width is searched upward. The first bound is the width of the larger row with every column at its least
pitch. For each width, a model with as many columns as that width can hold (an empty column takes two
steps of 0.245 um) is asked first for a placement alone (stage `placement`), then for a routed layout
with objective 1 until one is found, then with objectives 1 and 2. The first width that has both is the
least, because every narrower width was refuted under objective 1 or under both. Among the layouts of
that width girdgen then takes one whose devices fill no more columns than the larger row needs and that
draws no mcon of its own, where such a layout exists. This is a preference among equals, not an
objective. Its calls count against the margin stage's rlimit, and when that runs out the layout of the
proof is kept. z3's model is checked against every constraint before it is drawn, and the drawn wires
are those joined to the net's pads, strips and rails, without dead ends.

`CELL.toml` sets the rlimit of each stage (`[rlimit] placement`, `contacts` and `margin`) and the
rlimit of each single probe of the general model (`general`). The width has no budget of its own, since
the unsat answers of the other stages prove it. An rlimit reached is exit 3, bad input is exit 2 with
the file and line, and a cell wider than 62 sites (the tap pitch less the tap) is exit 3. A cell whose
objective bound no layout within 62 sites reaches is exit 3 too, because girdgen does not search below
the bound. `build/gen/CELL.json` records the effort of each stage and of every solver call, and the
contact and spacing counts of the drawn layout. A route is not made as short as it could be.

A settings file may hold a placement fixed, so that routing alone is solved. Its `[fixed]` table gives
the width in sites and, for each device, its gate column (from 0 at the left) and whether it is
flipped, and its rlimits are `route`, `contacts` and `margin`. girdgen then asks that width three
times, on models of their own, without objectives (stage `route`), with objective 1 and with objectives
1 and 2, stops at the first refutation and draws the layout with the most objectives. `--settings FILE`
reads such a file in place of the cell's own. `tests/cases/gen/gird_case_xnx2core/` holds two:
`placement_hand18.toml`, a hand placement at 18 sites with every gate column between empty columns,
and `placement_found16.toml`, a placement at 16 sites taken from a layout that girdgen drew in the
style before the contact forms and then held fixed. Since the contact forms, whose side-by-side
contacts widen the 0.42 um strips of that core, the style refutes objective 1 on both. The library
cells `gird_xnx2_1` and `gird_mux2_1` hold their placements the same way.

A module's settings may ask for `free_met1_tracks = N`, a band of N neighbouring met1 tracks that no
net of the module uses across its whole width. The solver places the band, and `CELL.json` gives its
tracks (`free_met1_tracks`). The composed cells route their nets between modules over such bands. A
band longer than the template's met1 tracks (2 to 13) is exit 2. The modules live in `modules/`, are
generated by `make modules` into `build/modules` and are never library cells. The bare mux core
`gird_mux2core` is proven at 10 sites with tracks 11 to 13 free.

`scripts/gen_effort.py` measures the generator on the cases in `tests/cases/gen/` and the library
cells, and writes `reports/gen-effort.md`, where every proven cell must keep twice its effort as
headroom in each budgeted stage. The probes are shown there but not judged, since their rlimit caps
each call. The style took `gird_case_aoi21` from 8 sites and 247 million rlimit (the objectives model
of the previous landing) to 6 sites and 3.5 million, and `gird_case_nand2` from 5 sites to 4. The two
committed placements of the xnx2 core route within 5.1 and 7.5 million in the style and are refuted
under objective 1 there since the contact forms. The general model routed them without objectives only
after 1,063 and 1,739 million and left objective 1 undecided at 2,000 million, in a run made before the
contact forms. On the static cases of 4 and 6 transistors both models reach the same widths, the style
with 1.4 to 8.5 times less rlimit (that comparison also predates the contact forms). The six-transistor
pass-device cases, with 0.42 um nfets, are proven at 13 sites (the xnx2 pass network, 264 million) and
15 sites (the mux core, 317 million), more than the 50 million of the plan's figure. The module
`gird_mux2core`, with every device at 0.65 um and three met1 tracks free, is proven at 10 sites in 467
million, with 3.3 times its effort as headroom. The 10 and 16-transistor cases are not proven within
2000 million (14 and 17 sites undecided). These figures are from the runs that `reports/gen-effort.md` names, and
the pending list holds each figure not met. Trials of this step that did not pay are set out in
`reports/gen-trials.md`.

`scripts/gen_levers.sh` builds girdgen once for each patch in `bench/levers/`, each of which removes
one lever, and measures the style model with and without it on the 4 and 6-transistor static cases and
`gird_inv_2`. The columns per width (1.12 to 1.75 times) and the mirror (up to 1.93 times on
`gird_case_aoi21`) pay on every one of those cells, the finger order pays on `gird_inv_2` alone, and
the placement stage changes nothing there, because none of them has a width without a placement. The
placement stage pays where the first widths have no placement, as in `gird_case_xnx2core` in the
scaling repair (`build/levers/NAME/build/girdgen --template template/gird.toml --cell gird_case_xnx2core
--cells tests/cases/gen --verbose`, with the case's own rlimit):

| widths refuted | with the placement stage (rlimit) | without it (rlimit) |
|---|---|---|
| 7 sites | 34,194 | 4,877,807 |
| 8 sites | 42,742 | 5,800,730 |
| 9 sites | 61,887 | 12,497,149 |

Without the SAT core the same cells count 13 to 57 % fewer rlimit units in z3's default solver, which
counts in units of its own, and take from 23 % less to 5.8 times more wall time (`gird_inv_2`), so the
SAT core stays. A decomposition that hands each placement to the routing problem as assumptions and
adds the unsat core back as a cut (`bench/trials/decompose.patch`, against the scaling repair and
measured with `scripts/gen_effort.py` as above) used 2.09, 7.56, 8.95, 10.87, 7.83 and 2.15 million
rlimit on `gird_case_nand2`, `gird_case_aoi21`, `gird_case_oai21`, the two mixed cases and
`gird_inv_2`, against 2.12, 7.67, 7.75, 7.58, 7.27 and 1.06 million without it, so it was dropped.

## Own checks

`girdcheck` (built with girdgen, C++ and Boost.Polygon) reads flat `.mag` files. None of its checks
judges the kit's rules, which is signoff's work.

`make contacts` and `make margins` judge the GDS that signoff judges, not the `.mag` that girdgen
wrote. `scripts/gds_check.py` takes every cell of `signoff/gird.toml` with its layout, and
`scripts/magic/readback.tcl` reads each GDS back into Magic with the kit's GDS input rules and saves
the cell as a `.mag` under `build/check/contacts/` or `build/check/margins/`, which girdcheck then
reads. A cell whose layout is missing, is not a GDS or does not define the cell fails the report, and
no PASS is printed. Nothing is rebuilt first, so a GDS edited or removed after the build is what the report
reads.

`girdcheck contacts` is the contact report. A connection is one connected piece of the overlap of
diffusion and li1, poly and li1, or li1 and met1 that holds at least one cut. For a connection with one
cut, the report asks whether a second cut of one of the template's forms fits beside it (the table
`[second_contacts]`), once the connection's li1, met1 and poly have grown into the free space around
them. A layer grows inside the cell boundary (FIXED_BBOX) less half its spacing, and stays the kit's
spacing (li.3, m1.2, poly.2) clear of the shapes of other nets, which the report finds by joining the
pieces of each layer through their cuts. Poly also stays poly.4 clear of every diffusion, so only a pad
clear of the gates grows. Diffusion never grows, because that would change a device. Rails, their li1
and their mcons are template shapes, never grown, and a rail is one connection along the row. The
second cut keeps the enclosures of the template's rules (licon.5a and licon.5c, licon.7 on a tap,
licon.8 and licon.8a, li.5, m1.4 and m1.5) and stays clear of gates (licon.11), of diffusion
(licon.14, licon.9) and of other cuts (licon.2, ct.2). The report fails on one cut where a second
fits, so a pad drawn tight around one cut fails where the space around it would hold a second, and
`make test` runs it on every built cell first. `girdcheck margins` counts the spacings of each layer at
the minimum and relaxed, as *GIRD template* (Relaxed margin) defines them. `tests/test_objectives.py`
holds girdgen's own counts in `build/gen/CELL.json` to both reports on every library cell, on every
module of `modules/` and on every case of `tests/cases/gen` that girdgen draws within its rlimit (`make cases`, which skips the cases
listed in `tests/cases/gen/unproven.toml`). Along x the template holds every other
layer at the rule plus the margin, and the test finds no spacing at the minimum on any layer.

| cell | connections | with two or more cuts | li1 spacings, minimum / relaxed | met1 spacings, minimum / relaxed |
|---|---:|---:|---|---|
| `gird_inv_2` | 15 | 15 | 0 / 0 | 0 / 0 |
| `gird_xnx2_1` | 43 | 43 | 0 / 3 | 0 / 0 |
| `gird_mux2_1` | 42 | 42 | 0 / 4 | 0 / 0 |
| `gird_tap_1` | 4 | 4 | 0 / 0 | 0 / 0 |
| `gird_fill_1` | 2 | 0 (one-site rails, two do not fit) | 0 / 0 | 0 / 0 |

(`make contacts margins` on the cells built by `make`.) `reports/contacts-kit.md` sets the same report
on eight `sky130_fd_sc_hd` cells beside ours, with the free-space test.

The dropped-contact fault (`tests/faults/drop_mcon.sh`, a [[fault]] of `signoff/gird.toml`) deletes
one of the two rail mcons under the VGND label of the built `gird_tap_1` and rewrites its GDS, and the
contact report must then fail. Its test shows that the faulted GDS holds one mcon fewer than the clean
one, that the report of that GDS fails and that signoff's extraction still matches the schematic.
`tests/test_contacts_gds.py` deletes one mcon from a copy of the GDS alone (`tests/faults/drop_gds_mcon.py`),
and the report fails on it while the `.mag` still passes.

## Arc bench

`char/arcs.py` measures every arc of one cell at one corner in one ngspice session, which loads the
models once. The cell's pins come from its LEF (direction and use) and its function from its Verilog
model, which Icarus evaluates for every input vector. An arc is one input rising or falling in a state
of the other inputs in which an output toggles, and every such arc is measured, each output that
toggles on its own. The input edges follow each other in one transient, each in a slot of its own
(4 ns by default), with a slot to set the side inputs where they change. The netlist is the one that
`signoff extract` writes.

| figure | definition |
|---|---|
| delay | input 50% to output 50%; the worst is printed with its arc, and the mean over every arc |
| transition | output 20% to 80% |
| energy from VPWR | VDD times the charge drawn from VPWR in the edge's slot, load included, mean over input edges |
| energy from the inputs | VDD times the net charge that each input source delivers into the cell over the slot, where it is positive (with a driver, the net charge drawn from the drivers' supply) |
| leakage | VDD times the VPWR current at the dc operating point of every input state |
| area | the LEF size |

Inputs are ideal ramps from 0% to 100% (`--ramp`, 100 ps by default) and every output carries
`--load` (5 fF). `--driver weak` puts on every input the weakest inverter that drives a pin of the
library (p 1.0 um, n 0.65 um, the output stage of `gird_mux2_1`), and `--driver gird_inv_2` the
extracted `gird_inv_2`, so a pass-device input draws its current through a real driver. The output
must cross 50% inside its slot and stand within 10% of its rail at the slot's end, or the run fails
naming the arc. The bench prints `name = value` lines and writes JSON with every arc and edge.

`tests/test_arcs.py` holds the bench to hand figures on a stub inverter of ideal switches, whose
output swings through 10 kohm into 5 fF (transition tau ln 4, energy C V^2 on the output's rise and
none on its fall, the input's charge on its rise, leakage V^2 over the open switch), and the delays of
the extracted `gird_inv_2` to a deck written apart from the bench, within 1% on each edge. On the same
cell the input's energy on A's rise is held within 1% of VDD times the net charge of that deck, and on
A's fall below 1% of the rise. A stuck output, one that has not settled at the end of its slot (0.191 V
from the rail against 0.170 V, which passes), a missing netlist and a garbled or cut-off ngspice log all
fail.

`char/kit_bench.py` (`make kit-bench`) runs every logic cell of `signoff/gird.toml` and its nearest kit
cells (the cell's `kit_cell`, and `xnor2_1` beside `gird_xnx2_1`) through the bench at tt and ss,
extracted, under the weak driver, and the kit's cells also from their schematic. `fa_1` is measured for
the compressors to come. The kit's cells are extracted by `signoff extract`, which serves kit cells too,
so both sides of every ratio come from one extractor, and their netlists stay under `build/`. As a check
of the bench, the kit's cells are run again with the ramp that a 0.1 ns slew between 20% and 80% means
(166.7 ps) and set beside the kit's Liberty at 0.1 ns and 5 fF in OpenSTA (`report_dcalc`). The bench
must stand within 15% of the Liberty at tt, and `tests/test_kit_bench.py` holds one Liberty delay to a
hand interpolation of the table that OpenSTA prints. `reports/kit-bench.md` is the committed copy of
the report, which signoff holds equal to the built one.

In the run of `make kit-bench` that wrote the committed report, the kit's cells stood at 0.994 to 1.118
of their Liberty at tt. `gird_inv_2` takes 0.88 (tt) and 0.84 (ss) of the kit's `inv_2` delay, and
`gird_mux2_1` 0.61 and 0.52 of `mux2_1`, while `gird_xnx2_1` takes 4.10 and 4.39 times the kit's
`xor2_1` (770.8 and 1175.9 ps, arc A fall with B = 0 to X fall). Every GIRD cell leaks 20 to 55 times
more than its kit cell at tt, because the kit's pull-ups are `pfet_01v8_hvt` and ours are standard.

## Characteriser

`char/characterise.py` measures every logic cell that `signoff/gird.toml` names on the netlist that
`signoff extract` writes, at tt (1.8 V, 25 C) and ss (1.6 V, 100 C) from the locked limits, with the
kit's combined models. The Liberty and the Verilog delays hold at these two corners only, and no other
temperature or supply is claimed. `gird_xnx2_1` is slower cold, so the ss Liberty does not bound its
delay below 100 C. A cell added to the configuration is characterised with no other change. Each
worker is one ngspice session for one cell, corner and input pin, driven through ngspice's pipe mode,
so the models are loaded once. Every grid point is set by `alter` on the input sources and the load
capacitors. `alterparam` would need a `reset`, which parses the circuit again. In five runs of the
first version of `bench/fa_chain/run.py`, which sent `alterparam` and `reset` before each transient as
the characteriser then did, the reset of two chained `fa_1` took 0.17 to 0.28 s and the transient 0.08
to 0.14 s, and with `alter` the CPU time of `make characterise` fell from 145 s to 118 s on this
machine with the same tables (within 0.06%). Workers run on one thread each, as
many at once as `--jobs` (the Makefile gives `nproc`), the longest first. A transient carries one edge
of one input under one state of the other inputs and stops once every output that the edge moves
stands within 2% of its rail.

The grid of `char/char.toml` is 5 by 5: input transition 0.01, 0.04, 0.1, 0.4 and 1.5 ns (20% to 80%),
and load 0.5, 2, 5, 15 and 50 fF. Inputs are straight ramps from rail to rail, so a transition of 0.1 ns
takes 166.7 ps from 0% to 100%. Delays are taken at 50% and transitions between 20% and 80%, the kit's
thresholds. Each table (output, sense and output edge of one input) holds its slowest side state, found
in three passes:

1. every side state at the grid's centre (0.1 ns, 5 fF);
2. the states within 5% of the slowest there, at the grid's four corners, when more than one is;
3. the slowest of those (the greatest sum of delays over the five points) over the whole grid.

signoff's arcs check compares every table at one grid point and at each sharp bend it finds, and in
`signoff run signoff/gird.toml` every delay and slew lay within 1.7% of its ngspice figure, so no point
was added to the grid.

| figure | definition |
|---|---|
| `cell_rise`, `cell_fall` | input 50% to output 50%, from the table's slowest side state |
| `rise_transition`, `fall_transition` | output 20% to 80%, from the same run |
| `rise_power`, `fall_power` | energy from VPWR over the run, less the leakage of the starting state over the run and VDD times the charge that a rising output holds on its load at the end, shared equally among the outputs that the edge moves |
| `rise_capacitance`, `fall_capacitance` | charge that the input source delivers over the run, over VDD, the greatest over the pin's side states at the grid's centre; `capacitance` is their mean |
| `leakage_power` | VDD times the VPWR current at the dc operating point of every input state; `cell_leakage_power` is their mean |

A pin whose sense depends on the other inputs (every arc of `gird_xnx2_1`, and S to Y of `gird_mux2_1`)
has one timing group for each sense, with a `when` condition naming the states in which it holds, as
`internal_power` has. The function of each output is taken from the cell's Verilog model through Icarus.
`gird_tap_1` and `gird_fill_1` carry only their area and power pins, as the kit's physical cells do.
`char/liberty_out.py` builds each library through liberty-parser and reads it back before writing it,
and `char/verilog_out.py` writes `build/verilog/gird.v`, each cell's function with a specify block whose
delays are the tt tables' entries at 0.1 ns and 5 fF, named in the file's first line. signoff's liberty
and arcs checks judge both libraries and the Verilog model, and `[[rebuilt]]` holds the committed copies
in `lib/` and `verilog/` equal to those just built.

In the run of `make characterise` that wrote the committed Liberty, the transients a corner were 50 for
`gird_inv_2`, 200 for `gird_xnx2_1` and 220 for `gird_mux2_1`, where the corner pass ran for A0 and A1.
`tests/test_characterise.py` holds these counts, holds a stub xor of ideal switches to hand figures
(delay a sixth of the ramp plus RC ln 2, transition RC ln 4, no energy beyond the load where the supply
charges it), reads every library back through liberty-parser against the runs' JSON, and shows which
table entry each specify delay of `gird_inv_2` is. A missing netlist, an ngspice that exits, a garbled
number and an output that never crosses 50% all fail. One case stands as a listed miss: a table holds
one side state over the whole grid, so where two states cross between the points compared in the
second pass, the table is not the slowest at every point.

`char/kit_timing.py` (`make kit-timing`) reads GIRD's Liberty and the kit's in one OpenSTA session a
corner and reports the worst arc of each logic cell and of its nearest kit cells at 0.1 ns and 5 fF,
beside the arc bench run on the same cells at the same slew and load. `reports/kit-timing.md` is its
committed copy. In the run that wrote it, `gird_inv_2` takes 0.95 (tt) and 0.86 (ss) of `inv_2`,
`gird_mux2_1` 0.66 and 0.43 of `mux2_1`, and `gird_xnx2_1` 3.95 and 3.61 times `xor2_1` (767.9 and
1167.3 ps, A fall with B = 0 to X fall). The Liberty and the arc bench agree within 0.1% on every cell.

## Benches and faults

| bench | run by | what it holds |
|---|---|---|
| `benches/xnx2_swing.sp` | signoff (`xnx2_swing`), on the extracted `gird_xnx2_1` at tt and ss | `high_min_frac` at least 0.9 and `low_max_frac` at most 0.1 on NX and NXN, over every ordered change of A and B (rows `xnx2_swing_high` and `xnx2_swing_low`); `nxn_ab11_frac`, NXN at A = B = 1 |
| `bench/xnx2_hand/run.py` | `tests/test_fault_xnx2.py` | NXN at A = B = 1 without the feedback pair, within 10% of one pass nfet charging its extracted capacitance |
| `bench/mux_chain/run.py` | `make mux-chain`, `tests/test_mux_chain.py` | four extracted `gird_mux2_1` in series within 15% of four single stages at tt |
| `bench/xnx2_sizing/run.py` | `make characterise` | characterises every logic cell of `signoff/gird.toml` at tt and ss on its extracted netlist (`build/char/CORNER.json`), writes `build/lib/gird__tt_025C_1v80.lib` and `build/lib/gird__ss_100C_1v60.lib` and the Verilog model with specify delays `build/verilog/gird.v` |
| `make xnx2-sizing` | the xnx2 schematic at ss over six size sets, for the notes |

The swing bench bins each pass node by the value that it should hold in each phase, never by the level
it reached, so a node stuck at the wrong rail is a failed high or low. `tests/test_xnx2_swing.py` runs
the bench on stub cells whose nodes follow given levels, and finds the least high and the greatest low
in either order.

The feedback faults `xnx2_no_feedback_high` and `xnx2_no_feedback_low` of `signoff/gird.toml` apply
`tests/faults/xnx2_no_feedback.patch`, which deletes XP3 and XN3 from the schematic and from the fixed
placement, and remake the xnx2 GDS and LEF alone. `tests/test_fault_xnx2.py` draws the patched cell,
shows that it still passes LVS with eight devices, and runs the hand check on its extraction. In
`signoff run signoff/gird.toml` the swing rows catch both faults, the high row at -0.097 of VDD (ss)
and the low row at 1.118 (tt).

## Sampler block

The sampler block (`block/sampler.v`) instantiates every row cell with signal ports in chains, so that
signoff's routed check sees each cell placed, routed and abutted in a real block. `block/sampler.tcl`
runs it through OpenROAD without Liberty or resizer. The floorplan has four rows of 128 sites on the
`gird` site, flipped in pairs so that neighbouring rows share a rail. `gird_tap_1` is placed along
every row at the 64-site pitch that *GIRD template* (Tap pitch) derives, and every gap is filled with
`gird_fill_1`. The met1 rails are 0.62 um wide, as in the cells, with met4 straps and pins. The routed
DEF is turned into GDS by KLayout (`block/def2gds.py`), with the cells' own GDS in place of their LEF
abstracts.

`block/check_sampler.py` holds the netlist and the routed DEF to every row cell named in
`signoff/gird.toml`, at least twice each. The tap and the fill have no signal ports, so they are
counted in the DEF only. `block/taps.py` writes `reports/sampler.md` with the die, the cell counts and
the largest distance from any diffusion to a tie of its own kind, beside the 15 um of LU.2 and LU.3.
In the run of `make sampler` that wrote the committed report, the worst n diffusion point lies in
`xnx_1`, 14.370 um along x and 1.145 um along y from the nearest substrate tie contact, and
sqrt(14.370^2 + 1.145^2) = sqrt(207.808) = 14.416 um, as the report gives. The method is held to a hand
calculation on a small case in `tests/cases/taps/hand/`.

## Folders

| folder | contents |
|---|---|
| `template/` | `gird.toml`, the template that girdgen and the Python tools read |
| `gen/` | girdgen sources (`src/`) and its Catch2 tests (`tests/`) |
| `cells/CELL/` | the sized schematic `CELL.spice`, the generator settings `CELL.toml`, the Verilog model `CELL.v` and the notes |
| `modules/MODULE/` | the same for an inner module of the composed cells |
| `char/` | the arc bench (`arcs.py`), the kit bench (`kit_bench.py`), the characteriser (`characterise.py`, its grid in `char.toml`) and the Liberty and Verilog writers |
| `bench/` | the project's own testbenches and their runners (`xnx2_sizing`, `xnx2_hand`, `mux_chain`, `fa_chain`) |
| `scripts/` | Magic Tcl, KLayout Python and shell scripts of the build |
| `mag/`, `lef/`, `lib/`, `verilog/` | committed views, copied from `build/` by `make promote` |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | pytest cases, inputs written here in `tests/cases/`, files from elsewhere in `tests/fixtures/` |
| `benches/` | ngspice testbenches that signoff runs |
| `studies/` | studies of the circuits and the schedule |
| `block/` | the sampler netlist and its OpenROAD script, the DEF to GDS step, the netlist check and the tap report |
| `reports/` | short generated reports |
| `doc/` | the reference documents *GIRD template* and *Design review of the GIRD plan*, and datasheets in `doc/cells/` |
| `.ci/` | the CI job |

Every generated file names the command that made it in its first line. A `.mag` file must begin with
the line `magic`, so generated `.mag` files carry a `GENERATOR` property naming the command instead.
