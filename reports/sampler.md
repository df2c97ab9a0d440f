Made by block/taps.py (make sampler) from build/sampler/final.def.

# Sampler block

The block gird_sampler is 68.080 um by 32.640 um with 4 rows of 128 sites. It contains 12 logic cells (gird_inv_2, gird_mux2_1, gird_xnx2_1), and 8 taps (gird_tap_1) are placed along every row at a pitch of 64 sites. The remaining sites are filled with gird_fill_1.

## Block

| Figure | Value |
|---|---|
| Die | 68.080 um by 32.640 um |
| Rows | 4 of 128 sites, 0.460 um per site |
| Placed cells | 414 |
| Taps | 8 |
| Largest tap spacing | 64 sites (ROW_0, TAP_0_31 to TAP_0_95) |
| Largest row end to tap | 32 sites (ROW_0, start to TAP_0_31) |

| Master | Role | Placed |
|---|---|---|
| gird_fill_1 | fill | 394 |
| gird_inv_2 | logic | 8 |
| gird_mux2_1 | logic | 2 |
| gird_tap_1 | tap | 8 |
| gird_xnx2_1 | logic | 2 |

## Tap distances

Each figure is the largest distance from a point of a logic cell's diffusion to the contact centre of the nearest tie of its own well, found exactly at the vertices of the ties' Voronoi diagram clipped to each diffusion rectangle. Only taps in the cell's own row are counted, so a figure can be larger than the true distance where a tap in a neighbouring row is nearer.

| Path | Rule | Limit (um) | Distance (um) | Result |
|---|---|---|---|---|
| n diffusion to substrate tie | LU.2 | 15.0 | 14.416 | met |
| p diffusion to well tie | LU.3 | 15.0 | 14.416 | met |

The worst cell of each path, with the farthest point of its diffusion and the nearest tie, in block coordinates:

| Path | Instance | Master | Farthest point (um) | Nearest tie (um) | dx (um) | dy (um) | Distance (um) |
|---|---|---|---|---|---|---|---|
| n diffusion to substrate tie | xnx_1 | gird_xnx2_1 | (33.875, 14.325) | (19.505, 15.470) | 14.370 | 1.145 | 14.416 |
| p diffusion to well tie | inv1_1 | gird_inv_2 | (34.205, 12.875) | (48.575, 11.730) | 14.370 | 1.145 | 14.416 |
