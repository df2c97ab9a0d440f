<!-- written by scripts/contacts_kit.py; do not edit -->

# Contacts against the kit

`girdcheck contacts` finds every connection from diffusion to li1, from poly to li1 and from li1 to
met1 in a flat layout. A connection is one connected piece of the overlap of its two layers that holds
at least one cut. Before a second cut is sought, the li1, met1 and poly of the connection's net are
grown into the free space around them. Growth keeps the kit spacing to other nets (li.3, m1.2 and
poly.2), stays half that spacing inside the cell boundary (FIXED_BBOX) and keeps poly 0.075 (poly.4)
off every diffusion. Diffusion never grows, and a connection that reaches the bottom or top edge of
the cell is a rail, judged as drawn. A second cut counts only in one of the template's forms
(`[second_contacts]` in `template/gird.toml`), either on the first cut's y at least `side` away or on
its x exactly `stack` away. It must also meet the enclosures of the template's rules and stay clear
of gates (licon.11), of diffusion (licon.9, licon.14) and of the cuts of other connections (licon.2,
ct.2). Spacing is kept as a square around each shape, so growth stops earlier around a corner than
the rule's distance would allow.

The counts come from one run of `girdcheck contacts --no-gate` on the GIRD template over eight
`sky130_fd_sc_hd` cells and the GIRD cells in `build/mag`, made by `make contacts-kit`
(`scripts/contacts_kit.py --girdcheck build/girdgen/girdcheck --template template/gird.toml --mag
build/mag --out reports/contacts-kit.md`). "Room" counts the connections with a single cut where a
second fits. The kit cells are 2.72 high and the GIRD cells 5.44. The template takes licon.11 as
0.055, where Magic's deck checks 0.050 against standard-cell gates, and the kit's diffusion contacts
stand 0.050 from their gates, so a contact stacked on one of them is held off by licon.11.

## Cells

| cell | connections | cuts | two or more | room, diff | room, poly | room, mcon | single where one fits |
|---|---:|---:|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd__inv_2 | 9 | 22 | 8 | 0 | 0 | 0 | 1 |
| sky130_fd_sc_hd__buf_4 | 16 | 35 | 9 | 0 | 0 | 0 | 7 |
| sky130_fd_sc_hd__xor2_1 | 17 | 37 | 9 | 0 | 0 | 0 | 8 |
| sky130_fd_sc_hd__xnor2_1 | 17 | 35 | 8 | 0 | 0 | 0 | 9 |
| sky130_fd_sc_hd__mux2_1 | 19 | 41 | 6 | 0 | 0 | 0 | 13 |
| sky130_fd_sc_hd__ha_1 | 25 | 54 | 9 | 0 | 1 | 0 | 15 |
| sky130_fd_sc_hd__fa_1 | 50 | 82 | 4 | 0 | 0 | 1 | 45 |
| sky130_fd_sc_hd__xor3_1 | 47 | 89 | 7 | 0 | 0 | 0 | 40 |
| gird_fill_1 | 2 | 2 | 0 | 0 | 0 | 0 | 2 |
| gird_inv_2 | 13 | 35 | 13 | 0 | 0 | 0 | 0 |
| gird_tap_1 | 4 | 8 | 4 | 0 | 0 | 0 | 0 |

## Libraries

| library | connections | cuts | two or more | room, diff | room, poly | room, mcon | single where one fits |
|---|---:|---:|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd, 8 cells | 200 | 395 | 60 | 0 | 1 | 1 | 138 |
| GIRD, 3 cells | 19 | 45 | 17 | 0 | 0 | 0 | 2 |
