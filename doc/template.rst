=============
GIRD template
=============

Every GIRD cell is drawn on one template, which fixes the site, the routing tracks, the pin grid, the
rails, the wells and implants and the place of each transistor row. The template is tall, 16 tracks, so
that every gate, every diffusion and every li1 to met1 connection has room for a second contact. girdgen
and the Python tools read its numbers from ``template/gird.toml``. Lengths are in um on the 5 nm grid
(Magic units at magscale 1 2, so one unit is 5 nm), and y = 0 is the centre of the VGND rail.

Every derived number below names the SKY130 design rule it comes from. The names are those of the kit's
rule manual, as in the ``[rules]`` table of the template. Magic's rule deck for sky130A reports some of
them under other spellings (diff/tap.3 for difftap.3, mcon.2 for ct.2, met1.2 for m1.2).

Site
====

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - property
     - value
     - note
   * - name
     - ``gird``
     - CLASS CORE, SYMMETRY Y
   * - width
     - 0.46
     - the width of the kit's unithd site
   * - height
     - 5.44
     - 16 tracks of 0.34, twice the unithd height
   * - cell width
     - a whole number of sites
     - at most 62 sites (``max_sites``), the tap pitch of 64 sites less the two sites of the tap

Tracks and pins
===============

Sixteen horizontal tracks have their centres at y = 0.17 + 0.34 k for k = 0 to 15. The pitch is one
minimum li1 line and one minimum li1 space.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - quantity
     - value
     - derivation
   * - track pitch
     - 0.34
     - li.1 0.17 + li.3 0.17
   * - li1 line on a track
     - 0.17 wide
     - li.1, centred on the track
   * - pin column pitch
     - 0.46
     - one column at the centre of each site, x = 0.23 + 0.46 j

Pins are drawn on li1, centred on a track and on a pin column, so a router reaches them from met1 at a
fixed grid.

.. list-table:: Track use
   :header-rows: 1
   :widths: 15 25 60

   * - track
     - y
     - use
   * - 0
     - 0.17
     - under the VGND rail li1, not routable
   * - 1 to 5
     - 0.51 to 1.87
     - n-device contacts, li1 (met1 from track 2)
   * - 6
     - 2.21
     - li1 and met1
   * - 7 and 8
     - 2.55 and 2.89
     - li1 and met1, gate contact pads between them
   * - 9
     - 3.23
     - li1 and met1
   * - 10 to 14
     - 3.57 to 4.93
     - p-device contacts, li1 (met1 up to track 13)
   * - 15
     - 5.27
     - under the VPWR rail li1, not routable

Usable li1 tracks are 1 to 14 and usable met1 tracks are 2 to 13. The reasons are set out in the next
table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - limit
     - derivation
   * - li1 track 0 is taken
     - The rail li1 runs from y = -0.085 to 0.255. The li1 of track 0 (0.085 to 0.255) lies inside it.
   * - li1 track 1 is free
     - Its li1 starts at 0.51 - 0.085 = 0.425, which is 0.17 above the rail li1 (li.3 0.17).
   * - met1 track 1 is taken
     - The met1 rail is 0.62 wide and ends at y = 0.31. A minimum met1 line on track 1 starts at
       0.51 - 0.07 = 0.44, which is 0.13 from the rail, under m1.2 (0.14). An mcon pad there starts at
       0.395 and stands 0.085 from the rail.
   * - met1 track 2 is free
     - An mcon pad on track 2 starts at 0.85 - 0.115 = 0.735, which is 0.425 from the rail.
   * - upper tracks
     - The same figures, mirrored against the VPWR rail at y = 5.44, take li1 track 15 and met1 track 14
       and leave li1 track 14 and met1 track 13 free.

Contacts on the tracks
======================

Contacts (licon) and mcons are 0.17 square (licon.1, ct.1). Diffusion contacts and mcons sit on track
centres, and gate contacts sit between tracks 7 and 8 as set out under `Row plan`_. The enclosures set
the size of the pads around them.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - shape
     - size
     - derivation
   * - li1 over one contact
     - 0.33 by 0.17 at least, either way round
     - li.5 asks 0.08 past the contact on two opposite sides, 0.17 + 2 x 0.08 = 0.33. The area is
       0.0561, which is exactly li.6.
   * - met1 pad around an mcon
     - 0.29 x 0.23
     - m1.4 asks 0.03 on every side and m1.5 asks 0.06 on two opposite sides, so 0.17 + 2 x 0.06 =
       0.29 along x and 0.17 + 2 x 0.03 = 0.23 along y.
   * - met1 of one pad alone
     - 0.0667
     - 0.29 x 0.23 is under m1.6 (0.083), so met1 never stands as a lone pad.

mcons never sit on vertically adjacent nodes (the same column on neighbouring tracks). Two such pads,
0.34 apart centre to centre, would stand 0.34 - 0.23 = 0.11 apart, under m1.2 (0.14). With the 0.06
sides turned vertical they would stand 0.34 - 0.29 = 0.05 apart. The cuts themselves would stand
0.34 - 0.17 = 0.17 apart, under ct.2 (0.19), whatever their nets. girdgen holds this as a constraint of
its routing problem.

Rails
=====

Both rails are met1, 0.62 wide and run the full width of the cell. VGND is centred on y = 0 and VPWR on
y = 5.44, so each rail is shared by two rows, one of them flipped. Under each rail a li1 strip runs from
0.085 outside the cell edge to 0.255 inside it, and mcons at x = 0.23 + 0.46 j, one per site, tie the
two. Neighbouring rail mcons are 0.46 - 0.17 = 0.29 apart, above ct.2 (0.19).

Wells and implants
==================

The n-well covers the upper half, from the well boundary at y = 2.72 up, and overhangs the top edge and
both side edges by 0.19. Flipped rows therefore share one well across the VPWR rail, and abutting cells
merge their wells. A one-site cell (the fill) still meets the minimum well width.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - quantity
     - value
     - derivation
   * - well width of a one-site cell
     - 0.84
     - 0.46 + 2 x 0.19 = 0.84, equal to nwell.1 (0.84)
   * - implant boundary
     - y = 2.72
     - nsdm below, psdm above, over the full cell width
   * - smallest implant region
     - 0.46 x 0.38
     - one site across and the tap's edge strip, at or above nsd.1 (0.38)

The implants are drawn by Magic from the MASKHINTS_NSDM and MASKHINTS_PSDM properties of each ``.mag``.
They cover the full width of their half, so the implants of abutting cells merge at every edge.
Implants grown only 0.125 around each diffusion would leave slivers and notches narrower than nsd.1
(0.38) where two cells meet.

The tap is the exception described under `Tap and fill`_. The fill carries the same implants as a logic
cell, so a row's implants run on unbroken across every fill.

Row plan
========

N devices stand below the well boundary. Their diffusion has its top edge at 1.995 and hangs down, with
contacts on tracks 5, 4, 3, 2 and 1 in that order. P devices stand above it. Their diffusion has its
bottom edge at 3.445 and rises, with contacts on tracks 10, 11, 12, 13 and 14. Gate contacts sit on the
well boundary at y = 2.72. A gate contact fills the 0.17 between the li1 of track 7 (top edge 2.635) and
the li1 of track 8 (bottom edge 2.805) exactly, so its li1 pad joins those tracks' nodes in its column
(``pad_tracks`` in the template).

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - quantity
     - value
     - derivation
   * - n diffusion top
     - 1.995
     - track 5 (1.87) + half a contact 0.085 + licon.5a 0.04
   * - n diffusion to n-well
     - 0.725
     - 2.72 - 1.995, against difftap.9 (0.34)
   * - p diffusion bottom
     - 3.445
     - track 10 (3.57) - 0.085 - licon.5a 0.04 = 3.57 - 0.125
   * - n-well enclosure of p diffusion
     - 0.725
     - 3.445 - 2.72, against difftap.8 (0.18)
   * - gate contact to n diffusion
     - 0.64
     - (2.72 - 0.085) - 1.995, against licon.14 (0.19)
   * - gate contact to p diffusion
     - 0.64
     - 3.445 - (2.72 + 0.085), against licon.9 (0.235)
   * - two contacts stacked along a device
     - 0.59
     - 0.17 + 0.17 + 0.17 + 2 x 0.04 (licon.1, licon.2, licon.1, licon.5a at both ends)
   * - widest device
     - 1.61
     - 1.995 - (0.51 - 0.085 - 0.04) for n with its last contact on track 1, and (4.93 + 0.125) - 3.445
       for p with its last contact on track 14
   * - poly end of the widest device
     - 0.255 from the edge
     - n diffusion bottom 0.385 less the poly.8 end cap 0.13, clear of the 0.135 poly keep-out. The p
       side mirrors it at 5.185.

Stacked contacts are 0.34 apart, the track pitch, so a device of 0.59 or more takes two contacts along
its gate at no cost in width. The cell notes therefore size devices to 0.59 or more where the circuit
allows.

Devices
=======

Every transistor has L = 0.15 (poly.1a) and is drawn as Magic's standard-cell device (scnfet or scpfet).
Magic extracts an scnfet narrower than 0.42 as ``sky130_fd_pr__special_nfet_01v8`` and a wider one as
``sky130_fd_pr__nfet_01v8``, and the kit's ngspice models have no ``nfet_01v8`` or ``pfet_01v8`` bin
below 0.42. Schematics therefore use the name that matches the width, and girdgen refuses any other
pairing with the file, the line and the reason. This is finding DR1 of *Design review of the GIRD plan*.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - model
     - width
     - drawn as
   * - ``sky130_fd_pr__special_nfet_01v8``
     - 0.36 <= w < 0.42
     - scnfet
   * - ``sky130_fd_pr__nfet_01v8``
     - 0.42 <= w <= 1.61
     - scnfet
   * - ``sky130_fd_pr__pfet_01v8``
     - 0.42 <= w <= 1.61
     - scpfet

The least width 0.36 is difftap.2 for standard-cell transistors. The pfet starts at 0.42 because
ngspice has no ``pfet_01v8`` bin below it. An operating-point deck with one device, run with
``ngspice -b`` (ngspice 45 on this machine) on ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``
at tt, stops with "could not find a valid modelname" for ``pfet_01v8`` and for ``nfet_01v8`` at
w = 0.36, and runs for both at 0.42 and for ``special_nfet_01v8`` at 0.36. Every ``.mag`` carries a
FIXED_BBOX property, because Magic writes areaid.standardc (81/4) only from that boundary.

Edge keep-outs
==============

Every shape except the rails, the wells and the implants keeps half the kit's spacing plus the margin
(0.03) from the left and right boundaries. Two cells that abut in any flip then keep the full spacing
plus twice the margin between them, whatever they contain. The same distances hold from the top and
bottom edges, because rows that share a rail face each other there.

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 35

   * - layer
     - rule
     - kit spacing
     - keep-out
   * - diffusion
     - difftap.3
     - 0.27
     - 0.27 / 2 + 0.03 = 0.165
   * - poly
     - poly.2
     - 0.21
     - 0.21 / 2 + 0.03 = 0.135
   * - licon
     - licon.2
     - 0.17
     - 0.17 / 2 + 0.03 = 0.115
   * - li1
     - li.3
     - 0.17
     - 0.17 / 2 + 0.03 = 0.115
   * - mcon
     - ct.2
     - 0.19
     - 0.19 / 2 + 0.03 = 0.125
   * - met1
     - m1.2
     - 0.14
     - 0.14 / 2 + 0.03 = 0.10
   * - npc
     - npc.2
     - 0.27
     - 0.27 / 2 + 0.03 = 0.165

Magic draws npc as each poly contact grown by 0.10 (licon.15), so a gate contact's centre lies at least
0.165 + 0.10 + 0.085 = 0.35 from a side edge. A diffusion contact's centre lies at least
0.165 + 0.06 + 0.085 = 0.31 from a side edge, with licon.5c at the end of the diffusion.

Second contacts
===============

Every connection between two layers takes a second contact where the template lets two fit. The forms
of the second contact are defined once, in ``[second_contacts]`` of ``template/gird.toml``, and girdgen's
first objective and the contact report (``girdcheck contacts``) both read that table. A second cut stands
against the first either side by side, on the same track at least ``side`` away, or stacked, in the same
column exactly ``stack`` away (centre to centre). A second cut anywhere else is not a form.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 62

   * - connection
     - side
     - stack
     - how girdgen draws it
   * - diffusion to li1
     - 0.37
     - 0.34
     - Stacked on neighbouring contact tracks of a device of 0.59 or more, at no cost in width.
       Side by side in a gap of the two-contact class on a strip of one track (a device under
       0.59), 0.37 apart (licon.1 0.17 + licon.2 0.17 + the margin). The pair's li1 runs 0.08 past
       both contacts along the track (li.5), 0.70 long.
   * - poly to li1
     - none
     - 0.34
     - On the centres of pad tracks 7 and 8 (2.55 and 2.89). The poly pad grows to 0.27 x 0.67
       (licon.8, licon.8a). Its li1 runs 0.08 past both contacts (li.5), either along the gate
       column, from 2.385 to 3.055, or across it, 0.33 wide over tracks 7 and 8.
   * - li1 to met1
     - 0.49
     - 0.68
     - Side by side on one track in neighbouring gap columns, joined on li1 across the gate column
       between them and on met1. Stacked in one gap column two tracks apart, joined on li1 and met1
       through the track between them.

The costs differ. A stacked diffusion pair or mcon pair costs no width. Two diffusion contacts side by
side widen the gap, and an mcon pair side by side takes the li1 and met1 of the track between its gap
columns. A poly pad with two contacts keeps tracks 6 and 9 of its gate column clear when its li1 runs
along the column, and a node of a gap column beside the pad on track 6 or 9 then stands a step of 0.37
from the pad, because the li1 corners would otherwise come within 0.17. Across the column, the gap nodes
beside the pad on tracks 7 and 8 join the pad, and the steps beside it are at least 0.255. girdgen
chooses the form of each pad. mcons on neighbouring tracks of one column are never drawn.

The poly pad with two contacts keeps 0.47 from the diffusion of either row (licon.14 0.19, licon.9
0.235) and 0.24 from the pad of a neighbouring gate at the gate pitch of 0.51 (poly.2).

.. list-table:: The two-contact gap class
   :header-rows: 1
   :widths: 40 15 45

   * - quantity
     - value
     - derivation
   * - gap centre to each contact
     - 0.185
     - half of 0.37
   * - gap centre to a gate beside it
     - 0.45
     - at least 0.185 + 0.245 = 0.43 for licon.11 plus the margin. The pair's li1 ends 0.35 from
       the gap centre, so two such pairs across one gate stand 2 x (0.45 - 0.35) = 0.20 apart, li.3
       plus the margin. The step is taken on both sides of the gap whether or not the row holds a
       device there.
   * - outer gap to the cell edge
     - 0.495
     - 0.31 + 0.185, so an outer gap of this class widens the cell by 0.185
   * - across a break
     - 0.775 and 0.96
     - the break of 0.59 (difftap.3 plus the margin between the diffusion ends) grown by 0.185 for
       each side of it that holds a pair

The pair's li1 ends 0.015 short of the li1 of a gate column node on its track beside the gap, so that
node joins the pair or stays empty. The pair's li1 is 0.17 high, so the nodes of the gap column above
and below the track stay free, and a gate column node on those tracks meets it corner to corner only.

Split gates
===========

Where the p and n devices of a column take different gate nets (a transmission gate, or the enable pair
of a tristate inverter), the poly is cut between the rows and each device takes a contact of its own.
The n pad sits between tracks 6 and 7 (y = 2.38) and the p pad between tracks 8 and 9 (y = 3.06)
(``n_split_pad_tracks`` and ``p_split_pad_tracks``).

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - quantity
     - value
     - derivation
   * - n pad contact to n diffusion
     - 0.30
     - (2.38 - 0.085) - 1.995, against licon.14 (0.19)
   * - p pad contact to p diffusion
     - 0.30
     - 3.445 - (3.06 + 0.085), against licon.9 (0.235)
   * - n poly pad to p poly pad
     - 0.35
     - (3.06 - 0.165) - (2.38 + 0.165), against poly.2 (0.21)
   * - li1 of the n pad to li1 of the p pad
     - 0.35
     - the same figures on li1, against li.3 (0.17)
   * - npc of the two pads
     - 0.31
     - each contact grown by 0.10 (licon.15), against npc.2 (0.27)

The li1 of each pad runs 0.08 past its contact along the column (li.5), from 2.215 to 2.545 for the n
pad and from 2.895 to 3.225 for the p pad. It joins the node of the outer track (6 or 9) and covers
part of the inner track (7 or 8), so that node of the gate column joins the pad or stays empty, and a
gap node beside it on the inner track joins it or keeps the li1 pitch. A second contact does not fit
on a split pad, because the stacked position 0.34 away falls on the other pad's poly or within licon.14
or licon.9 of the diffusion, so each split pad is a connection where one fits. ``split_gates = false``
in a cell's settings keeps every column on one gate net.

Relaxed margin
==============

The relaxed margin is 0.03. It is set once, as ``margin`` in ``template/gird.toml``. A spacing counts as
relaxed when it is at least the kit's rule plus 0.03. In this release girdgen uses the rule plus the
margin for every spacing along x that it chooses. Spacings fixed by the track pitch stand at the kit
minimum: li1 on adjacent tracks (0.17), stacked contacts (0.17) and an mcon pad beside met1 on the next
track (0.34 - 0.115 - 0.07 = 0.155, against m1.2 0.14). Stacked contacts belong to one net. girdgen's
second objective keeps two nets from facing each other on li1 across adjacent tracks and keeps met1 of
another net off the track beside an mcon pad, so no li1 or met1 spacing of two nets stands at the
minimum where a layout without one fits in the cell limit.

Spacings are counted as the project's margin figures count them (``girdcheck margins``). A spacing is a
stretch where the edges of two shapes on one layer, of different nets, face each other across a gap
narrower than the rule plus twice the margin, with no shape of that layer in between. Stretches of one
pair of shapes whose gaps overlap or touch are one spacing, at the least gap. Corner to corner pairs are
not counted. A spacing is at the minimum below the rule plus the margin and relaxed from there to the
rule plus twice the margin, so li1 pieces 0.37 apart on one track are relaxed spacings (0.20) and li1
two tracks apart (0.51) is no spacing at all.

.. list-table::
   :header-rows: 1
   :widths: 30 20 15 35

   * - spacing along x
     - rule
     - kit
     - relaxed
   * - diffusion contact to gate
     - licon.11
     - 0.055
     - 0.085, so a gate centre lies 0.075 + 0.085 + 0.085 = 0.245 from a contact centre
   * - gate to gate
     - poly.2
     - 0.21
     - 0.24 between the 0.27 wide poly pads of neighbouring gate contacts (licon.1 0.17 + 2 x licon.8
       0.05), so a gate pitch of 0.51, above the 2 x 0.245 = 0.49 across one contact
   * - contacts side by side
     - licon.2
     - 0.17
     - 0.20
   * - diffusion break
     - difftap.3
     - 0.27
     - 0.30
   * - diffusion to side edge
     - difftap.3
     - 0.27 / 2
     - 0.165
   * - notch between unequal widths
     - poly.7, poly.4
     - 0.25, 0.075
     - the wider diffusion ends 0.075 + 0.28 = 0.355 from its gate centre and 0.105 short of the
       narrower gate's poly, so a gate pitch of 0.535 across the notch
   * - li1 to li1 in neighbouring columns
     - li.1, li.3
     - 0.17, 0.17
     - 0.37 between the centres of two li1 pieces of 0.17 on one track

girdgen takes the distance between neighbouring columns (a gap and a gate) from a fixed set,
0.245, 0.255, 0.265, 0.27, 0.29, 0.295, 0.30, 0.325, 0.345, 0.37, 0.45 and 0.51 um. Each value is the
least step, half of a pitch above, a pitch less the least step, the li1 spacing, the step beside two
diffusion contacts side by side, or a break beside one or two such gaps less that step. A pin on li1 spans two steps, or one
step of at least 0.30, so that its length of at least 0.47 holds a pin column.

The template takes licon.11 as 0.055. Magic's deck checks 0.050 against standard-cell gates, so the
template's figure is the stricter of the two.

Tap and fill
============

Logic cells hold no well ties. ``gird_tap_1`` ties the substrate to VGND and the n-well to VPWR, and
``gird_fill_1`` (one site) carries the rails, the wells and the logic cells' implants.

The tap is two sites (0.92) wide. In one site the diffusion keep-out leaves 0.46 - 2 x 0.165 = 0.13 of
diffusion across, under the 0.17 of a contact (licon.1). Two sites leave 0.92 - 2 x 0.165 = 0.59, which
holds two contacts side by side, 0.20 apart (licon.2 0.17 plus the margin), for each tie. The substrate
tie's contacts are on track 2 (y = 0.85) and the well tie's on track 13 (y = 4.59), one track in from
their rails.

The tap's implants follow the logic cells' everywhere but in two islands around its ties. psdm covers
y = 0.38 to 1.36 around the substrate tie and nsdm covers 4.08 to 5.06 around the well tie, and each
tie diffusion lies at least 0.125 inside its island. Along both cell edges a strip of 0.38 (nsd.1)
keeps the logic cells' implant, nsdm at the bottom and psdm at the top, and between the islands the
implants follow the logic cells (nsdm from 1.36 to 2.72, psdm from 2.72 to 4.08). Every edge of the tap
therefore meets a neighbour's implant of the same kind, in its own row and across the shared rail.

Two earlier layouts failed signoff's abutment check and are kept here as the reason for this one. A tap
whose implants swapped whole halves met the logic cells' implants corner to corner at the well line
(nsdm.1, nsdm.2, psdm.1 and psdm.2). A tap whose islands reached the top and bottom edges, with a fill
that carried no implant, met a tap in the next row corner to corner when the two stood one tap width
apart across the shared rail (``signoff run signoff/gird.toml --only drc,lvs,abutment,routed`` with
gird_xnx2_1 and gird_mux2_1 in the library, psdm.1 and psdm.2 at a VPWR rail).

Tap pitch
=========

LU.2 and LU.3 keep every n diffusion within 15 of a substrate tie and every p diffusion within 15 of a
well tie, measured to the tie's contact centre. With taps every P sites along a row, no point is farther
than P x 0.46 / 2 from a tap centre along x. Along y the farthest diffusion lies 1.145 from its tie's
contacts, for n (diffusion top 1.995 against the substrate tie at 0.85) and for p (diffusion bottom
3.445 against the well tie at 4.59) alike. The two contacts of a tie straddle the tap centre, so a
distant point is nearer to one of them than to the centre, and the centre is the safe reference.

The pitch was derived with the ties on tracks 1 and 14, 1.485 from the farthest diffusion, as the
largest whole P with sqrt((P x 0.46 / 2)^2 + 1.485^2) <= 15, which gives P = 64. With the ties one
track further in, 65 sites would also meet LU.2 and LU.3. The pitch stays at 64 so that the cell width
limit and the routed blocks keep their figures.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - P (sites)
     - P x 0.46 / 2
     - distance
     - against 15
   * - 64
     - 14.72
     - 14.76
     - met
   * - 65
     - 14.95
     - 14.99
     - met, not used

The tap pitch is 64 sites, 29.44 um, between tap centres. The routed sampler block uses it to place
``gird_tap_1`` along every row, and the taps nearest the ends of a row must stand within half the pitch
(32 sites) of those ends. Every diffusion of a logic cell then lies within 15 of a tie of its own well.

The cell width limit (``max_sites``) follows from the pitch, so that any cell fits in a row between two
neighbouring taps. girdgen draws no wider cell and stops with exit status 3 instead.
