Made by scripts/ci-budget.sh on 2026-12-21 from commit be02a29, which ran `taskset -c 0,1 bash .ci/run` and then `taskset -c 0 python3 bench/fa_chain/run.py` in a fresh clone.

# CI budget

Every stage of `.ci/run` was timed in a clone of the committed tree, pinned to two cores and with an empty home folder, as CI runs it. The budgets share out the 60 minutes that CI may take. The total is the wall time of the whole run.

| stage | wall time (s) | budget (min) | within budget |
|---|---|---|---|
| install and build girdgen | 78.0 | 5 | yes |
| generate every cell | 252.1 | 8 | yes |
| views and extraction | 5.3 | 3 | yes |
| characterise both corners | 319.0 | 12 | yes |
| routed sampler block | 15.6 | 5 | yes |
| pytest | 609.6 | 4 | no |
| signoff run | 38.5 | 15 | yes |
| margin | | 8 | |
| total | 1318.1 | 60 | yes |

.ci/run exited with status 0. Its last line from signoff was: SIGNOFF OPEN gird (not signed off): 12 passed; open: spec; not applicable: lock, goals.

## Characterise stage with two compressors

The transient of two extracted sky130_fd_sc_hd__fa_1 chained through COUT (56 devices, close to the 52 to 66 transistors of gird_cmp42_1) was timed in the same clone after `.ci/run`, by `taskset -c 0 python3 bench/fa_chain/run.py`. The bench runs as the characteriser does, with one ngspice session in pipe mode on one thread at tt, a rising edge on A of the first adder that travels through both carries, a 0.1 ns input slew and 5 fF on each output. The transient time is the median of 5 repeats, each with the alter commands that set the grid point before it, and the model loading is the start of the session up to its first answer.

| figure | value |
|---|---|
| one transient with its alter commands and measurements (s) | 0.1016 |
| model loading of one session (s) | 5.396 |
| transients of one compressor at one corner, least | 640 |
| transients of one compressor at one corner, most | 2000 |

The stage was projected for gird_cmp42_1 and gird_cmp42_2 at tt and ss on two cores. Each projection is the stage's measured time in this run (319.0 s) plus half the sum of the transients times the transient time and of 20 sessions (5 input pins, 2 compressors, 2 corners) times the model loading. Every transient is counted at its tt time, although the ss corner at 1.6 V and 100 C may take longer.

| projection | transients | stage (s) | within 12 min |
|---|---|---|---|
| least | 2560 | 503.0 | yes |
| most | 8000 | 779.4 | no |

The projection exceeds the stage's share of 12 minutes for: most (779.4 s).
