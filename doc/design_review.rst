==============================
Design review of the GIRD plan
==============================

The plan of the library (*GIRD architecture*) went through a design review, and the plan was changed
for every finding. The table gives each finding, the change that answers it and the test or run that
covers it. Where the covering work belongs to a later step, that step of the order of work
(*GIRD architecture*, Order of work) is named instead. A step is named by its title, or by the title's
leading words, in quotes and never by its number, so an inserted step leaves the table true.

Findings
========

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - An nfet of 0.36 named ``nfet_01v8`` comes back from Magic's extraction as ``special_nfet_01v8``,
       so LVS fails on the device. ngspice has no ``nfet_01v8`` bin below 0.42, so every run stops with
       "could not find a valid modelname". A ``.mag`` without FIXED_BBOX gets no areaid.standardc.
     - high
     - Schematics name ``special_nfet_01v8`` from 0.36 up to 0.42 and ``nfet_01v8`` from 0.42. girdgen
       refuses any other pairing with the file and line. Every ``.mag`` carries FIXED_BBOX.
     - Catch2 cases tagged ``[dr1]`` in ``gen/tests`` at 0.355, 0.36, 0.415 and 0.42. The pairing cases
       of ``tests/test_girdgen.py`` at the same widths. ``tests/test_dr1_device.py`` takes a 0.36
       special nfet through ``signoff extract`` and ngspice. ``tests/test_girdgen.py`` requires
       FIXED_BBOX in every ``.mag`` that girdgen writes.
   * - DR2
     - CI ran only ``make test`` and ``signoff run``, so on a fresh clone nothing was built and every
       check that needs a view failed. The plan's stages added up to 75 minutes against a limit of 60.
     - high
     - ``make`` builds everything that CI needs. ``.ci/run`` runs ``make``, ``make test`` and then
       ``signoff run`` whole. Stage budgets total 60 minutes on two cores.
     - ``make`` and ``.ci/run``. The budget benchmark ``scripts/ci-budget.sh``, pinned to two cores,
       writes ``reports/ci-budget.md``.
   * - DR3
     - The generators wrote straight into the committed ``mag/``, ``lef/`` and ``lib/``, so the
       rebuilt check compared each file with itself and could never fail.
     - high
     - Every generator writes under ``build/``. ``make promote`` copies the built views to the committed
       folders.
     - girdgen and ``scripts/magic/views.tcl`` write under ``build/``. ``make promote``. signoff's
       rebuilt check pairs ``mag/`` and ``lef/`` with their counterparts under ``build/``.
   * - DR4
     - Fault patches written against a generated ``.mag`` stop applying once the generator's output
       moves, and a patch on a ``.mag`` that the build regenerates is undone. A crash is no catch.
     - high
     - The feedback fault patches the schematic and regenerates xnx2. The swap and dropped-contact
       faults are Magic Tcl scripts that find their target by label in the built ``.mag``. Each fault
       remakes only what it touches.
     - The dropped-contact fault (``tests/faults/drop_mcon.tcl``) finds the VGND label of the built
       ``gird_tap_1``, deletes one of the two mcons under it and remakes that cell's GDS alone. signoff's
       faults check runs it on every signoff run and the contact report catches it. The feedback
       faults ``xnx2_no_feedback_high`` and ``xnx2_no_feedback_low`` apply
       ``tests/faults/xnx2_no_feedback.patch`` to the schematic and the fixed placement and remake the
       xnx2 GDS and LEF alone. ``signoff run signoff/gird.toml`` catches them by
       ``spec:xnx2_swing_high`` (-0.097 at ss) and ``spec:xnx2_swing_low`` (1.118 at tt). The CIN and X1
       swap comes with the step 'The cmp42 vector bench'.
   * - DR5
     - The first routed block leaves one-site gaps whose n-wells break the well spacing, and ORFS needs
       Liberty, a buffer and a tie cell, which arrive much later.
     - high
     - ``gird_fill_1`` comes with the first cells. The sampler block is placed and routed by an OpenROAD
       Tcl script with no Liberty and no resizer, and every gap is filled.
     - The sampler block (``block/sampler.v``, ``block/sampler.tcl``), built by ``make sampler`` with
       every gap filled by ``gird_fill_1`` and taps at the template's pitch. signoff's routed check on
       it (``signoff run signoff/gird.toml --only routed``) passed DRC in KLayout and Magic and LVS of
       32 devices. ``tests/test_sampler.py`` holds the netlist and the routed DEF to every row cell, and
       ``tests/test_taps.py`` the tap distances of ``reports/sampler.md``.
   * - DR6
     - The contact report read a hierarchical composed ``.mag``, found no li1 under a top-level mcon and
       passed a lone mcon. Objective 2 of a composed cell could never equal the measured margin figure.
     - high
     - Composed cells are written flat, and their generator report adds the modules' figures to the
       composition's. The dropped-contact fault targets a top-level mcon on a module pin.
     - ``tests/test_objectives.py`` holds girdgen's spacing counts (objective 2) and contact counts
       (objective 1) in ``build/gen`` equal to ``girdcheck margins`` and ``girdcheck contacts`` on
       every library cell and on two generated cases, all flat. The dropped-contact fault
       (``dropped_contact`` in ``signoff/gird.toml``) deletes a top-level rail mcon of
       ``gird_tap_1`` and is caught by the contact report on every signoff run. The same test for
       cmp42 comes with the step 'The gird_cmp42_1 layout'. Composed mode was dropped, and the fault
       moves to one mcon of a double mcon on an inner net of the compressor, found by its label, in
       the step 'The cmp42 vector bench'.
   * - DR7
     - Characterising every cell in CI takes hours. cmp42 has 16 side states per input and 80 transients
       per grid point, about 78 minutes per corner on one core.
     - high
     - A first pass finds each arc's slowest side state at the grid's corners and centre, and a second
       sweeps the grid for that state alone. One worker per cell, corner and pin, longest first. Runs
       stop at their last measurement, and the grid starts at 5 by 5.
     - The step 'The characteriser and the Verilog writer', with the transient count per cell held by
       a test and the characterisation stage in the budget benchmark.
   * - DR8
     - A composed cmp42 of nine modules, with every route and a proof per objective, has no bound on
       solver effort, and an exhausted rlimit fails CI.
     - high
     - Module interiors are constants, and only junction and inter-module terms enter objectives 1 and 2.
       The width bound starts from the sum of the module widths. Solver effort is benchmarked before the
       first composed cell.
     - ``reports/gen-effort.md`` (``scripts/gen_effort.py --model style``) records the rlimit
       given and used by each stage (placement, contacts, margin, general probes), the wall time on one
       thread and the peak memory for the library cells and the 4, 6, 10 and 16-transistor cases, and
       holds every proven cell to twice its measured effort. The 10 and 16-transistor cases are not
       proven and stand on ``signoff/pending`` (``brief:gen:xnx2core_200m``, ``brief:gen:xor2s_1g``).
       Composed mode was dropped, so the four-module composition gives way to the floorplan trial of
       the compressor in the step 'Dense cells' (``brief:bench:solver_effort``).
   * - DR9
     - With two contacts side by side as the only double class, devices of 0.36 to 0.42 need a gate
       pitch near 0.86 and cmp42 grows to about three times the kit's area. mcons on adjacent tracks put
       their met1 pads 0.05 to 0.11 apart, under m1.2 (0.14).
     - medium
     - Two contacts stack along the gate on devices of 0.59 or more, at no cost in width, and the cell
       notes size devices to that where the circuit allows. mcons never sit on vertically adjacent
       nodes. A second diffusion strip per half is kept as a later lever. Every cell's area is reported
       beside the nearest kit cell.
     - The 0.59 stacking rule in *GIRD template* (Row plan, Second contacts) and in the cell notes.
       Stacked gate contacts and mcons paired along a track are objective 1 of girdgen, held by the
       contact report on every built cell (``make contacts``, part of ``make test``). The mcon rule as
       a girdgen constraint with a Catch2 case. The area beside the kit cell in
       ``build/gen/CELL.json``, and the contact counts beside eight kit cells in
       ``reports/contacts-kit.md``. signoff's drc on every cell. Two contacts side by side on a
       diffusion narrower than 0.59 are drawn since the step 'The contact forms'. ``gird_xnx2_1``,
       ``gird_mux2_1`` and the mux core module size every device to 0.65 or more, and their notes give
       the reason.
   * - DR10
     - Abutment of every pair of row cells in every flip passes signoff's 500 junctions at about 11 row
       cells, so CI could not check what a release run checks.
     - medium
     - The plan for that count is settled before release 0.2.
     - Before release 0.2 (pending row ``brief:bench:abutment_plan_500``).
   * - DR11
     - The first step and the compressor step each held several issues of work, more than one session.
     - medium
     - The order of work is split into steps of about three hours, each landed green before the next.
     - The order of work in steps (*GIRD architecture*, Order of work).

Second round
============

Two later readings, of the plan between the compressor steps and of a case filed with the project's
issues (DR12), and a measurement of girdgen on static cells (DR13) added these findings.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR12
     - Bare transmission-gate outputs of the mux reach cell pins, so Liberty delays read far too fast
       once cells chain. Four such stages in series have an Elmore delay near 10 RC, where STA adds up
       about 4 RC from four single-cell arcs.
     - high
     - ``gird_mux2_1`` drives Y, and the ``gird_cmp42`` cells drive C and COUT, through two inverters
       inside the cell. The bare mux is kept only as an inner module. Until these cells exist the rule
       stands in the reason of their pending row, and it goes into each cell's notes when it is drawn.
     - ``gird_mux2_1`` restores Y through two inverters, and the bare core is the module
       ``modules/gird_mux2core``. ``bench/mux_chain/run.py`` (``make mux-chain``) puts four extracted
       ``gird_mux2_1`` in series at tt: the chain takes 1.079 (fall) and 1.061 (rise) times four single
       stages, and the same bench with the bare core in the mux's place 1.615 and 2.417 times.
       ``tests/test_mux_chain.py`` holds the first within 15% and the second beyond it. The compressor
       outputs C and COUT stay on ``brief:review:mux_output_buffers`` (the steps
       'The gird_cmp42_1 layout' and 'gird_xor3_1, gird_cmp42_2, gird_buf_4 and gird_conb_1').
   * - DR13
     - Six-transistor static cells with mixed widths used 200 million rlimit without a width proof, and
       a row full of devices of unequal widths had no placement at all.
     - high
     - Boolean commodity-flow connectivity, x from gap classes, symmetry breaking, objective bounds from
       the netlist and width searched upward from a relaxation's bound. Neighbours of unequal widths
       share diffusion with a notch, and rows may hold spare columns.
     - Built. Objectives 1 and 2 are assumptions at their netlist bounds, so a layout that meets them
       proves them. The effort of every case of 4 to 16 transistors, with the objectives and beside the
       earlier models, is in ``reports/gen-effort.md`` (``scripts/gen_effort.py``). The mixed-width
       AOI21 and OAI21 cases are drawn and proven, and the Catch2 tests hold the width model alone to
       the hand widths of NAND2, OAI21, the mux core and ``gird_inv_2``. The 10 and 16-transistor
       figures are not reached and stay on the pending rows ``brief:gen:xnx2core_200m`` and
       ``brief:gen:xor2s_1g`` (DR18).
   * - DR14
     - girdgen sets a port's direction from whether it touches diffusion, so the inputs of xnx2, mux2
       and cmp42 become outputs in LEF and every net into them has two drivers in a block.
     - high
     - Directions come from the cell's Verilog model, and a port without one is bad input.
     - ``tests/test_port_directions.py`` draws a transmission gate whose input A reaches diffusion only
       and finds A an input in the ``.mag`` and in the LEF. ``test_library_pass_inputs`` finds A and B
       of ``gird_xnx2_1`` and A0, A1 and S of ``gird_mux2_1`` as INPUT in their built LEF, each cell with
       an input on diffusion. Catch2 cases in ``gen/tests`` and the
       ``no_verilog`` and ``undeclared_port`` cases of ``tests/test_girdgen.py`` cover a missing or
       incomplete model.
   * - DR15
     - The layout faults edit the built ``.mag``, but signoff judges the GDS that ``views.tcl`` wrote
       before, so the fault is never seen.
     - high
     - A layout fault's build reruns ``views.tcl`` for its cell, and its test first shows that the
       judged GDS carries the fault.
     - The dropped-contact fault's build (``tests/faults/drop_mcon.sh``) edits the built ``.mag`` and
       reruns ``views.tcl``, and ``tests/test_fault_dropped_contact.py`` first finds one mcon fewer in
       the faulted GDS than in the clean one (GDS layer 67/44) and then LVS still clean. The swap fault
       comes with the step 'The cmp42 vector bench' (``brief:fault:cmp42_cin_x1_swap_*``).
   * - DR16
     - Binning the xnx2 pass nodes by the level they reach lets a node stuck at the wrong rail count as
       a clean low, and a DC point of the node without feedback settles above the level of a finite
       phase.
     - high
     - Nodes are binned by the value they should hold. The A = B = 1 level is a figure of its own,
       compared with a transient of one pass nfet charging the extracted node.
     - ``benches/xnx2_swing.sp`` (signoff's bench ``xnx2_swing``) bins NX and NXN by the value of A
       xor B in each phase. ``tests/test_xnx2_swing.py`` runs it on stubs: a node held low in every
       phase counts as a failed high, and the least high and greatest low are found in either order.
       Without the feedback pair the A = B = 1 level of NXN stands at 0.635 of VDD at tt and 0.601 at
       ss, within 1 and 2.5% of one pass nfet charging the node's extracted 1.95 fF for the same 5 ns
       (``bench/xnx2_hand/run.py``, held within 10% by ``tests/test_fault_xnx2.py``).
   * - DR17
     - A compressor of 50 to 60 transistors needs 41 to 47 sites, beyond the 40-site cell limit, and
       modules with met1 on every track leave nets between modules no track to cross them.
     - high
     - The cell limit is the tap pitch less the tap sites (62). Each module's flat solve keeps three
       met1 tracks free, and a four-module composition is benchmarked before the first composed cell.
     - ``template/gird.toml`` sets the 62-site limit, and ``tests/test_girdgen.py`` draws a tap of 62
       sites and refuses one of 63, and refuses a flat cell of 55 columns, whose bound is 63 sites.
       ``free_met1_tracks`` in a module's settings keeps a band of met1 tracks free. The mux core module
       keeps tracks 11 to 13 free at its proven 10 sites, which ``tests/test_modules.py`` checks against
       every metal1 shape of the built layout. Composed mode was dropped, so the composition
       benchmark gives way to the floorplan trial of the flat compressor in the step 'Dense cells'.

Third round
===========

A probe of the flat model on the landed generator and a reading of the changed plan added these
findings.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR18
     - A hand placement of the xnx2 core at 18 sites, held fixed, routed without objectives only after
       1.6 billion rlimit, and the six-transistor pass-device modules stayed undecided at 9 sites
       within 300 million. Routing was the cost, so no release cell could be proven.
     - high
     - The step 'The routing repair'. girdgen routes in the gate-matrix style, with a probe of the
       general model at every width that the style refutes, and doubles an mcon side by side or
       stacked in one gap column.
     - The two committed placements of the xnx2 core (``tests/cases/gen/gird_case_xnx2core/``) route
       in the style within 5 and 7.2 million, against 1,063 and 1,739 million in the general model
       (``reports/gen-effort.md``, Fixed placements), and the
       Catch2 case "a fixed placement is routed where it stands" holds the hand placement. The whole
       searches are in ``reports/gen-effort.md``. The modules are proven at 11 and 10 sites but above
       the 50 million of the figure, and the xnx2 core and the 16-transistor XOR2 are not proven, on
       the pending rows ``brief:gen:modules_50m``, ``brief:gen:xnx2core_200m`` and
       ``brief:gen:xor2s_1g``.
   * - DR19
     - The contact report asks only whether a second cut fits in the overlap as drawn, so a pad drawn
       tight around one cut always passes.
     - high
     - The overlap is grown into free space on li1, met1 and poly pads before the second cut is sought.
       A layer grows inside the cell boundary less half its spacing and keeps the kit spacing to the
       shapes of other nets, which the report finds by joining each layer's pieces through their cuts.
     - Built (``girdcheck contacts``). ``tests/test_contacts.py``: ``test_room_beside_a_tight_pad``
       (fails), ``test_room_and_boxed_in`` (the pad boxed in 5 nm closer than the room passes, two
       pads in both orders), ``test_limit`` and ``test_keep_out`` (each limit 5 nm either side).
       ``reports/contacts-kit.md`` gives each kit cell's single cuts with room for a second.
   * - DR20
     - Grown into free space, the one-site rails of ``gird_fill_1`` hold a second mcon, so the report
       would fail a cell whose rails are one connection along the row.
     - high
     - Rails, their li1 and their mcons are template shapes that are never grown, and a rail is one
       connection along the row.
     - Built. A connection whose li1 and met1 overlap reaches the bottom or top edge of the cell is a
       rail, judged as drawn. ``test_fill_rails`` and ``test_rail_edge`` in ``tests/test_contacts.py``,
       and the fill and tap rows of ``tests/test_objectives.py``.
   * - DR21
     - Growing diffusion widens a device or finds a second contact beside a poly end cap that girdgen
       cannot draw, so xnx2's 0.42 um feedback strips would fail the report.
     - high
     - Diffusion never grows. The second-contact forms are defined once, in ``[second_contacts]`` of
       ``template/gird.toml``, and girdgen and the report count exactly those. girdgen draws two
       diffusion contacts side by side in a gap of the two-contact class, so a strip of one track
       takes its second contact at a cost in width.
     - Built. ``test_forms`` and the narrow-strip case of ``tests/test_contacts.py`` (no growth of
       diffusion, one cut passes). ``tests/test_objectives.py`` holds girdgen's counts equal to the
       report's on every library cell and every case of ``tests/cases/gen`` that girdgen proves within
       its rlimit. The two fixed placements of the xnx2 core stay listed misses, because girdgen takes
       every single mcon of a layout without objective 1 as one with room and the report finds two
       boxed in (pending row ``brief:gen:counts_fixed_mcon``).
   * - DR22
     - The trunk-and-branch style as first written had no branch from a gate pad and no doubled mcon
       at a trunk, so objective 1 would have been given up, not only width.
     - high
     - A pad jogs on a pad track into a gap column beside it, or joins an li1 trunk on that track. A
       riser meets its trunk and its strips through mcons that either pair form doubles. The general
       model is asked at a width before the style refutes it.
     - ``gen/src/flat_style.cpp``. ``build/gen/CELL.json`` names the model that decided each width,
       and the Catch2 case "gird_inv_2 solves to its proven width" holds the general model's refusal
       of 4 sites. ``reports/gen-effort.md`` (Style and general) sets the widths of both models side by
       side on every case of up to 6 transistors.
   * - DR23
     - "A fixed placement routes within 20 million" named no placement, width, objectives or pins, and a
       cheap routed answer says nothing of the unsat proofs that cost the budget.
     - high
     - The placements are committed cases with their width and settings. The figures that count are
       the whole width searches with both objectives and pins, with twice the effort as headroom for
       every library cell and the library's sum within the 8-minute generation stage on two cores.
     - ``tests/cases/gen/gird_case_xnx2core/placement_hand18.toml`` and ``placement_found16.toml``,
       ``reports/gen-effort.md`` and ``scripts/ci-budget.sh`` (``reports/ci-budget.md``). The library
       cells ``gird_xnx2_1`` and ``gird_mux2_1`` miss the figure: their width searches do not finish
       (``reports/gen-trials.md``), so each is drawn from a fixed placement and has a pending row
       (``brief:gen:xnx2_width``, ``brief:gen:mux2_width``).
   * - DR24
     - Inserting the routing repair left every step number of ``signoff/pending`` one too low (two, with
       the contact forms), gave its new items no pending row and left two diffusion contacts side by
       side without a step.
     - medium
     - The routing repair and the contact forms are steps of their own. The pending rows are
       renumbered and the items of both steps get rows until they are met.
     - ``signoff/pending`` and the steps named in this table, read against the order of work
       (*GIRD architecture*, Order of work). Since the arc bench was inserted, both name every step by
       its title.

Fourth round
============

After ``gird_xnx2_1`` and ``gird_mux2_1``, a bench of the extracted cells beside the kit's, a random draw
of cut deletions and a trial of the characteriser's tools added DR25 to DR28, and a reading of the
changed plan added DR29 to DR34.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR25
     - Sized on its schematic, ``gird_xnx2_1`` takes 771 ps at tt and 1177 ps at ss after extraction,
       twice its schematic delay and 4.1 and 4.4 times the kit's extracted xor2_1 (188 and 268 ps). NX
       stalls near 0.83 V while a 0.65 um feedback pfet raises NXN through 3.3 fF of wiring. The
       compressor's S path, two xnx2 and a mux, would then be slower than two chained fa_1.
     - high
     - Sizes are chosen on the extracted cell for the least worst-corner delay against the kit, with
       the swing held at tt, ss, sf and fs and the energy-delay product at ss no worse than before. The
       pass nodes are drawn short, and the compressor waits for the resized cell.
     - The arc bench ``char/arcs.py`` measures every arc of a cell on the netlist that
       ``signoff extract`` writes, and ``reports/kit-bench.md`` (``make kit-bench``) sets
       ``gird_xnx2_1`` beside the kit's extracted xor2_1 and xnor2_1 at tt and ss. The resize itself
       belongs to the step 'gird_xnx2_1 resized on its extracted netlist'.
   * - DR26
     - The contact report read ``build/mag`` while signoff judges ``build/gds``, and all 15 cut
       deletions made in the GDS alone passed it.
     - high
     - The report judges the GDS that signoff judges, read through KLayout or Magic.
     - The report reads the GDS back through Magic with the kit's GDS input rules
       (``scripts/gds_check.py``, ``make contacts``). ``tests/test_contacts_gds.py`` deletes one mcon
       from a GDS alone, and the report fails.
   * - DR27
     - ``make contacts`` checked the layouts it found, so with one cell's layout missing it checked the
       rest and printed PASS.
     - medium
     - The report judges every cell of ``signoff/gird.toml``, and a missing layout fails.
     - The report takes its cells from ``signoff/gird.toml``. ``tests/test_contacts_gds.py`` removes
       one cell's GDS, and the report fails.
   * - DR28
     - The registry refuses lctime, so the plan's first characteriser step (lctime on ``gird_inv_2``
       beside the project's own bench) could not run.
     - medium
     - ``char/`` runs ngspice itself, one session a worker with the models loaded once, and writes
       Liberty through liberty-parser. The arc bench comes first as a step of its own.
     - The arc bench (``char/arcs.py``, tested by ``tests/test_arcs.py``) runs one ngspice session for
       a cell and a corner and loads the models once. ``char/characterise.py`` runs one ngspice session
       for each cell, corner and input pin, and ``char/liberty_out.py`` writes both libraries through
       liberty-parser. ``tests/test_characterise.py`` reads them back against the runs, and signoff's
       liberty and arcs checks pass on both in ``signoff run signoff/gird.toml``.
   * - DR29
     - The xnx2 sizes and the feedback pair's failure edge were judged with ideal or ``gird_inv_2``
       drivers. On the schematic at ss with the swept pass sizes, the edge falls from 2.9 um of
       feedback pfet to 1.7 to 1.8 um with 1.0/1.0 um inverters on the inputs, and to 1.3 to 1.4 um
       with 1.0/0.65 um ones (1.0 to 1.2 um at fs). The swept 2.0 um pair then never switches under a
       drive-1 inverter, and no check in CI would see it.
     - high
     - Sizes, the rule of choice and the failure edges are judged with the weakest inverter that drives
       a pin of the library, and the swing bench uses it. A pytest case runs the swing at sf and fs,
       which signoff lacks.
     - The arc bench takes ``--driver weak``, an inverter of p 1.0 um and n 0.65 um (the output stage
       of ``gird_mux2_1``, the weakest that drives a pin of the library), or ``--driver gird_inv_2``.
       The swing bench with that driver and the sf and fs case come with the step
       'gird_xnx2_1 resized on its extracted netlist'.
   * - DR30
     - The compressor cannot fit its 62-site limit. Four xnx2 pass modules at the style's 13 sites and
       two mux cores at 10 take 72 sites before the restoring inverters, and two-finger pass devices
       widen each module further.
     - high
     - The floorplan is settled before composing. Pass modules come down to about a transistor a site
       with met1 and mcons over gate columns, in a step of their own, and the modules inside the
       compressor are sized under that width budget, apart from the library cell.
     - The step 'Dense cells', with its floorplan trial of the compressor within 62 sites.
   * - DR31
     - A first pass of five grid points for every side state costs about 400 transients per compressor
       and corner. At 1.3 to 4.3 s each, two compressors at two corners take about 20 minutes on two
       cores, beyond the 12-minute characterisation share.
     - medium
     - The first pass runs every state at the grid centre only, and the corners only for states within
       5% of the slowest. One transient of a netlist of that size is timed in the budget benchmark.
     - ``char/characterise.py`` runs every side state at the grid's centre and the corners only for
       states within 5% of the slowest. ``scripts/ci-budget.sh`` times one transient of two chained
       extracted kit fa_1 (0.1016 s, commit be02a29) and projects the characterise stage with both
       compressors at 503.0 to 779.4 s. The upper figure is over the share and stands on the pending list
       (``brief:ci:characterise_compressors``).
   * - DR32
     - The kit-relative delay limits (2.0 and 2.2 times) stand 3% from the swept figure, while signoff
       states that extractions other than its own differ by more than 5%, so the extractor chosen for
       the kit's cells could decide the verdict.
     - medium
     - The kit's cells are extracted with ``signoff extract``, which serves kit cells too, so both
       sides of every ratio come from one extractor.
     - The kit's cells on the arc bench are extracted with ``signoff extract``, and
       ``reports/kit-bench.md`` names the extractor of both sides.
   * - DR33
     - The energy-delay baseline multiplied the ss delay (1177 ps) by the tt energy (68 fJ), about 27%
       more lenient than the ss energy, and the sweep quoted energy with the drivers where the bench
       counts the inputs' charge.
     - medium
     - The baseline is the ss delay times the ss energy (53.7 fJ, from VPWR plus the inputs' charge),
       measured on the arc bench with one definition.
     - The energy-delay product at ss in ``reports/kit-bench.md`` is the ss delay times the ss energy
       from VPWR plus the inputs' charge, defined once in ``char/arcs.py``.
   * - DR34
     - A schematic of the compressor with 2 fF on every inner net, every device at 0.65 um and drive-1
       inverters on its inputs settles wrongly at ss in 8 of 32 states (P = 1, CIN = 0). P reaches
       0.73 of VDD through three pfets, and the last module's feedback nfet holds its XOR node low.
     - high
     - Inverters rebuild D1, D1b, D2, P and Pb where a pass node would drive the next module, for 52
       transistors against the document's 40, and the count report explains them. Every vector is
       checked at tt, ss, sf and fs.
     - The cmp42 vector bench at tt and ss and a project case at sf and fs, in the step
       'The cmp42 vector bench'. The rebuilt nodes come with the step 'The gird_cmp42_1 layout'.

A second reader then checked the dense-cells step against the rest of the plan and added these
findings. With them, composed mode was dropped and the compressors are drawn flat.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR35
     - With a dense start above 13 sites, the search would ask the xnx2 core's 13 to 15 sites again,
       which stayed undecided at 4000 million each (29 to 47 minutes each), and accept the start's
       layout with those widths undecided. The 100 million figure of the xor2s case fails the same
       way.
     - high
     - In CI girdgen solves the joint problem at the start's width with the start as initial values,
       and an unknown is exit 3. Widths below are asked only by the effort benchmark outside CI, and
       the width keeps a pending row until each is refuted.
     - The step 'Dense cells', where ``build/gen/CELL.json`` records the widths asked and the effort
       report holds the rest.
   * - DR36
     - A start whose route misses objective 1, as both fixed placements of the xnx2 core do since the
       contact forms, would still cap the width and put width ahead of contacts, so the contact report
       fails or girdgen's counts disagree with it.
     - high
     - A start bounds the width only when its solve meets both objective bounds. Otherwise the search
       goes upward from it with the bounds as assumptions, and exits 3 if nothing within 62 sites
       meets them.
     - The step 'Dense cells', with the test that girdgen's counts equal the report's on every cell
       drawn from a start.
   * - DR37
     - The flat floorplan trial does not test what a composed compressor would build. At 8 sites a
       module and 20 sites of drive-1 inverters, the composed sum is 68, over 62, before any junction.
     - high
     - The compressors are drawn flat from their dense start, and composed mode is dropped.
     - Composed mode is dropped from the plan. The floorplan trial of the flat compressor in
       ``reports/gen-effort.md``, beside the sum of its parts drawn one by one, comes with the step
       'Dense cells'.
   * - DR38
     - Run after the xnx2 resize, the dense-cells step would redraw a cell whose sizes were chosen on
       another layout (two-finger devices, with 11 sites refuted by placement alone), and could lose
       the resize's 10 ps of margin to its delay figure.
     - medium
     - Dense cells come before the resize, so sizes are chosen on the layout that ships.
     - The order of work (*GIRD architecture*, Order of work), in which the step 'Dense cells' comes
       before the step 'gird_xnx2_1 resized on its extracted netlist'.
   * - DR39
     - Once xnx2 is drawn from a start, the feedback fault's edit of the fixed placement no longer
       applies, and the faulted build would run a width search inside ``signoff run``, where a failed
       build counts as a crash and not as a catch.
     - medium
     - girdgen records the start's columns. The patch deletes the pair and writes a fixed placement
       from them, so its build is one route.
     - The step 'Dense cells', with a pytest case that applies the patch to the current tree and runs
       its build. Until then the patch edits the committed fixed placement of ``gird_xnx2_1``.

Fifth round
===========

Building the characteriser added DR40 to DR42.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR40
     - Setting each grid point with ``alterparam`` needs a ``reset``, which parses the circuit again. On two
       chained fa_1 the reset took 0.17 to 0.28 s against 0.08 to 0.14 s for the transient, so most of
       each grid point's time went to the reset.
     - medium
     - Each grid point is set by ``alter`` on the input sources and the load capacitors, and the models
       stay loaded. The tables moved by less than 0.06%.
     - ``bench/fa_chain/run.py`` times the characteriser's own transient, with its ``alter`` commands,
       in ``scripts/ci-budget.sh``.
   * - DR41
     - A transient stops once its outputs stand within 2% of their rails, so the supply has not yet
       given the last 2% of a rising load's charge. Subtracting the whole of C V^2 made internal energy
       low by up to 3.2 fJ at 50 fF.
     - medium
     - The charge subtracted is the one that the load holds at the end of the run.
     - ``tests/test_characterise.py``, where the stub xor's energy is held to zero beyond its load, and
       signoff's arcs check on rise plus fall energy.
   * - DR42
     - With one table for each output, sense and output edge, a compressor may need up to twelve swept
       side states an input. At the slowest, two compressors at two corners project to 779.4 s on two
       cores, over the 12-minute share.
     - medium
     - The projection is reported and stands on the pending list. Where the compressor's tables share
       their slowest states the figure falls toward the least, 503.0 s.
     - ``scripts/ci-budget.sh`` (``reports/ci-budget.md``) and the pending row
       ``brief:ci:characterise_compressors``, settled when ``gird_cmp42_1`` is characterised in the step
       'The gird_cmp42_1 layout'.
   * - DR43
     - The half-wave of each input source's current kept the positive half of trapezoidal ringing, so
       input energies read 14% high on ``gird_inv_2``.
     - medium
     - Each source counts its net charge over the slot, where positive.
     - ``tests/test_arcs.py``, against a deck written apart.
