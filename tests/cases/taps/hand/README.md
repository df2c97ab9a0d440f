# Hand case

`hand.def` places one `tiny_inv` between two `tiny_tap` cells in a single N row of 40 sites
(0.46 um each). All layouts are in `../mag`, in units of 0.005 um.

| Instance | Master | Placed at (um) |
|---|---|---|
| tap_left | tiny_tap | (0, 0) |
| inv | tiny_inv | (8.28, 0) |
| tap_right | tiny_tap | (16.56, 0) |

## Ties

The substrate tie contact of `tiny_tap` is `rect 75 85 109 119`, so its centre is (92, 102) units,
or (0.46, 0.51) um. The well tie contact is `rect 75 969 109 1003`, with its centre at (92, 986)
units, or (0.46, 4.93) um. In the block the ties are at x = 0.46 for tap_left and
x = 16.56 + 0.46 = 17.02 for tap_right. Their perpendicular bisector is x = (0.46 + 17.02) / 2 = 8.74.

## Diffusion

The ndiff of `tiny_inv` is `rect 20 200 164 300`, which is x = 8.28 + 0.10 = 8.38 to
8.28 + 0.82 = 9.10 and y = 1.00 to 1.50 in the block. The pdiff is `rect 20 768 144 888`, which is
x = 8.38 to 8.28 + 0.72 = 9.00 and y = 3.84 to 4.44.

Both rectangles straddle the bisector x = 8.74, where a point is equally far from the two taps. Any
point left of it is nearer to tap_left and any point right of it is nearer to tap_right, so along x the
farthest a point can be from its nearest tie is 8.74 - 0.46 = 8.28 (or 17.02 - 8.74 = 8.28). The
corners are nearer, at 8.38 - 0.46 = 7.92 and 17.02 - 9.10 = 7.92 along x. Along y the farthest
edge is taken.

## Arithmetic

n diffusion to substrate tie. The farthest point is (8.74, 1.50) and the tie is (0.46, 0.51).

    dx = 8.74 - 0.46 = 8.28
    dy = 1.50 - 0.51 = 0.99
    d  = sqrt(8.28^2 + 0.99^2) = sqrt(68.5584 + 0.9801) = sqrt(69.5385) = 8.3390 um

p diffusion to well tie. The farthest point is (8.74, 3.84) and the tie is (0.46, 4.93).

    dx = 8.74 - 0.46 = 8.28
    dy = 4.93 - 3.84 = 1.09
    d  = sqrt(8.28^2 + 1.09^2) = sqrt(68.5584 + 1.1881) = sqrt(69.7465) = 8.3514 um

Both are within the 15 um of LU.2 and LU.3, so the run exits 0.
