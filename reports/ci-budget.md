Made by scripts/ci-budget.sh on 2026-12-20 from commit 52c65a4, which ran `taskset -c 0,1 bash .ci/run` in a fresh clone.

# CI budget

Every stage of `.ci/run` was timed in a clone of the committed tree, pinned to two cores and with an empty home folder, as CI runs it. The budgets share out the 60 minutes that CI may take. The total is the wall time of the whole run.

| stage | wall time (s) | budget (min) | within budget |
|---|---|---|---|
| install and build girdgen | 28.8 | 5 | yes |
| generate every cell | 2.1 | 8 | yes |
| views and extraction | 3.1 | 3 | yes |
| characterise both corners | not built yet | 12 | |
| routed sampler block | not built yet | 5 | |
| pytest | 27.4 | 4 | yes |
| signoff run | 10.1 | 15 | yes |
| margin | | 8 | |
| total | 71.4 | 60 | yes |

.ci/run exited with status 0. Its last line from signoff was: SIGNOFF OPEN gird (not signed off): 8 passed; open: routed, liberty, arcs, spec; not applicable: lock, goals, faults.
