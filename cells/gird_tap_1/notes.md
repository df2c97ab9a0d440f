# gird_tap_1

Well tap: a p+ tie from the substrate to VGND on track 1 and an n+ tie from the n-well to VPWR on track
14, each with two contacts side by side. Logic cells carry no ties, so rows take this cell at the pitch
that the template derives from LU.2 and LU.3 (64 sites).

The cell is two sites wide. One site leaves 0.13 um of diffusion between the edge keep-outs, under the
0.17 um of one contact; two sites leave 0.59 um, room for two contacts 0.20 um apart.

Its p implant covers only the substrate tie (y = 0 to 1.02) and its n implant only the well tie
(y = 4.42 to 5.44). Between them the implants follow the logic cells, so they meet a neighbour's implants
edge to edge and never corner to corner.
