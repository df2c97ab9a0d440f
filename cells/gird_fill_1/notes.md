# gird_fill_1

One site with the rails, their li1 and mcons, the n-well and the pwell label, and nothing else. It
fills every gap of a placed row, so n-wells never break for a one-site gap. Its n-well overhangs 0.19 um
on each side, which makes it 0.84 um wide on its own and meets nwell.1.
