# Module band cases

Layouts for the test of the free met1 band in `tests/test_modules.py`. A minimum met1 line on track 5
(y = 1.87) keeps m1.2 from metal1 that starts 0.21 above its centre, at y = 2.08.

| Case | Content | Band on track 5 |
|---|---|---|
| band_clear.mag | rails and one box from y = 2.08 | free |
| band_into.mag | rails and one box from y = 2.075, 5 nm into the keep-out | blocked |
| garbled.mag | a rect line with three numbers | refused |
| no_metal1.mag | li1 only | refused |
