Made by scripts/ci-budget.sh on 2026-12-20 from commit 14dd06f, which ran `taskset -c 0,1 bash .ci/run` in a fresh clone.

# CI budget

Every stage of `.ci/run` was timed in a clone of the committed tree, pinned to two cores and with an empty home folder, as CI runs it. The budgets share out the 60 minutes that CI may take. The total is the wall time of the whole run.

| stage | wall time (s) | budget (min) | within budget |
|---|---|---|---|
| install and build girdgen | 59.4 | 5 | yes |
| generate every cell | 203.2 | 8 | yes |
| views and extraction | 4.3 | 3 | yes |
| characterise both corners | 180.4 | 12 | yes |
| routed sampler block | 11.3 | 5 | yes |
| pytest | 557.6 | 4 | no |
| signoff run | 30.4 | 15 | yes |
| margin | | 8 | |
| total | 1046.8 | 60 | yes |

.ci/run exited with status 0. Its last line from signoff was: SIGNOFF OPEN gird (not signed off): 10 passed; open: liberty, arcs, spec; not applicable: lock, goals.
