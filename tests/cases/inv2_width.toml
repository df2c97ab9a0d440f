# gird_inv_2 by hand from template/gird.toml, x in um from the left cell edge
# columns: gap 0 (sources), gate 0, gap 1 (drains), gate 1, gap 2 (sources)
# gap 0 >= 0.165 + 0.145 = 0.31: the diffusion edge keeps half of difftap.3 plus the margin
# from the cell edge, and lies half a contact plus licon.5c left of the contact centre
# a gate centre keeps 0.075 + 0.085 + 0.085 = 0.245 from a contact centre: half of poly.1a,
# licon.11 plus the margin, half of licon.1
# gate to gate >= 0.27 + 0.24 = 0.51: the poly pads (licon.1 + 2 x licon.8) keep poly.2 plus
# the margin
# right edge >= 0.31 + 0.245 + 0.51 + 0.245 + 0.31 = 1.62, more than 3 sites (1.38)
# 4 sites (1.84) fit, as girdgen draws it: gap 0 at 0.32, gate 0 at 0.69 (a pin column, a's pin on
# its pad), gap 1 at 0.935, gate 1 at 1.20, gap 2 at 1.53 and the right edge at 1.53 + 0.31 = 1.84;
# y's pin sits at 0.69 on a li1 stub from gap 1 over gate 0 on track 10, which keeps li.1 + li.3
# plus the margin (0.37) from the vpwr contacts of gap 0 at 0.32
sites = 4
