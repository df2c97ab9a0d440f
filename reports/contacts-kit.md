<!-- written by scripts/contacts_kit.py; do not edit -->

# Contacts against the kit

Every connection from diffusion to li1, from poly to li1 and from li1 to met1 is counted in the flat
layouts below. A connection is one connected piece of the overlap of its two layers that holds at least
one cut. For a connection with a single cut the report also asks whether a second would fit, that is
whether the overlap, shrunk by the enclosures of the template's rules and kept clear of gates, of
diffusion and of the cuts of other connections, holds two cut positions at the cut spacing. The kit
cells and the GIRD cells are counted in one run of `girdcheck contacts --no-gate` on the GIRD template.
The column "where two fit" is the share of connections with two or more cuts among the connections
where two cuts fit, and a connection that holds two or more cuts is taken as one where two fit. The kit
draws its pads and straps tight around one cut, so that share says little about it. The last column is
the share of all connections that hold two or more cuts, which is where the libraries differ.

The kit cells are 2.72 high and the GIRD cells 5.44. The template takes licon.11 as 0.055, where
Magic's deck checks 0.050 against standard-cell gates. The kit's diffusion contacts stand 0.050 from
their gates, so none of them is counted as having room for a second cut.

| cell | connections | two or more cuts | single where two fit | single where one fits | two or more where two fit | two or more of all |
|---|---:|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd__inv_2 | 9 | 8 | 0 | 1 | 100% | 89% |
| sky130_fd_sc_hd__buf_4 | 16 | 9 | 0 | 7 | 100% | 56% |
| sky130_fd_sc_hd__xor2_1 | 17 | 9 | 0 | 8 | 100% | 53% |
| sky130_fd_sc_hd__xnor2_1 | 17 | 8 | 0 | 9 | 100% | 47% |
| sky130_fd_sc_hd__mux2_1 | 19 | 6 | 0 | 13 | 100% | 32% |
| sky130_fd_sc_hd__ha_1 | 25 | 9 | 0 | 16 | 100% | 36% |
| sky130_fd_sc_hd__fa_1 | 50 | 4 | 0 | 46 | 100% | 8% |
| sky130_fd_sc_hd__xor3_1 | 47 | 7 | 0 | 40 | 100% | 15% |
| gird_fill_1 | 2 | 0 | 0 | 2 | n/a | 0% |
| gird_inv_2 | 14 | 14 | 0 | 0 | 100% | 100% |
| gird_tap_1 | 4 | 4 | 0 | 0 | 100% | 100% |
