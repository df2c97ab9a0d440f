#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."

work=build/ci-budget
report=reports/ci-budget.md

# fresh clone of the committed tree
rm -rf "$work"
mkdir -p "$work/home" reports
git clone --quiet --no-local . "$work/clone"
commit=$(git -C "$work/clone" rev-parse --short HEAD)
date=$(date -u +%Y-%m-%d)

# the whole of .ci/run on two cores, with an empty home as in CI
echo "ci-budget: running .ci/run on cores 0 and 1 in $work/clone, log in $work/run.log"
start=$(date +%s.%N)
status=0
(cd "$work/clone" && HOME="$PWD/../home" CI=true taskset -c 0,1 bash .ci/run </dev/null) >"$work/run.log" 2>&1 || status=$?
total=$(awk -v start="$start" -v end="$(date +%s.%N)" 'BEGIN { printf "%.1f", end - start }')
verdict=$(grep -E '^SIGNOFF ' "$work/run.log" | tail -n 1 || true)

# stage, words, budget in minutes; an empty stage is not built yet
rows=(
    "install_build|install and build girdgen|5"
    "generate|generate every cell|8"
    "views_extract|views and extraction|3"
    "characterise|characterise both corners|12"
    "sampler|routed sampler block|5"
    "pytest|pytest|4"
    "signoff|signoff run|15"
    "|margin|8"
)

failed=0
table=""
for row in "${rows[@]}"; do
    IFS='|' read -r stage words budget <<<"$row"
    budget_s=$((budget * 60))
    if [[ $words == margin ]]; then
        table+="| $words | | $budget | |"$'\n'
        continue
    fi
    if [[ -z $stage ]]; then
        table+="| $words | not built yet | $budget | |"$'\n'
        continue
    fi
    seconds=$(sed -n -E "s/^ci_${stage}_s = ([0-9]+\.[0-9])$/\1/p" "$work/run.log" | tail -n 1)
    if [[ -z $seconds ]]; then
        table+="| $words | not reached | $budget | no |"$'\n'
        failed=1
        continue
    fi
    within=$(awk -v seconds="$seconds" -v budget="$budget_s" 'BEGIN { print (seconds <= budget) ? "yes" : "no" }')
    [[ $within == yes ]] || failed=1
    table+="| $words | $seconds | $budget | $within |"$'\n'
done
total_within=$(awk -v seconds="$total" 'BEGIN { print (seconds <= 3600) ? "yes" : "no" }')
[[ $total_within == yes ]] || failed=1
table+="| total | $total | 60 | $total_within |"

if ((status != 0)); then
    outcome=".ci/run exited with status $status, so the times above do not show a passing run."
    failed=1
else
    outcome=".ci/run exited with status 0."
fi

cat >"$report" <<EOF
Made by scripts/ci-budget.sh on $date from commit $commit, which ran \`taskset -c 0,1 bash .ci/run\` in a fresh clone.

# CI budget

Every stage of \`.ci/run\` was timed in a clone of the committed tree, pinned to two cores and with an empty home folder, as CI runs it. The budgets share out the 60 minutes that CI may take. The total is the wall time of the whole run.

| stage | wall time (s) | budget (min) | within budget |
|---|---|---|---|
$table

$outcome Its last line from signoff was: ${verdict:-none}.
EOF

cat "$report"
exit "$failed"
