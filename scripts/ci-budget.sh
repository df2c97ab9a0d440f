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

# one transient of two chained fa_1 on one core, and the transients of a compressor
echo "ci-budget: timing two chained fa_1 on core 0 in $work/clone, log in $work/fa_chain.log"
bench_status=0
(cd "$work/clone" && taskset -c 0 python3 bench/fa_chain/run.py </dev/null) >"$work/fa_chain.log" 2>&1 || bench_status=$?
project_status=0
(cd "$work/clone" && python3 char/characterise.py --project 5 3 16 </dev/null) >"$work/project.log" 2>&1 ||
    project_status=$?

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
    [[ $stage == characterise ]] && share_s=$budget_s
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

# the characterise stage with two compressors at two corners on two cores
figure() {
    sed -n -E "s/^$1 = ([0-9]+(\.[0-9]+)?)$/\1/p" "$2" | tail -n 1
}
compressors=2
corners=2
sessions=$((5 * compressors * corners))
devices=$(figure fa_chain_devices "$work/fa_chain.log")
repeats=$(figure fa_chain_repeats "$work/fa_chain.log")
load=$(figure fa_chain_load_s "$work/fa_chain.log")
transient=$(figure fa_chain_transient_s "$work/fa_chain.log")
least=$(figure projected_transients_least "$work/project.log")
most=$(figure projected_transients_most "$work/project.log")
stage_s=$(figure ci_characterise_s "$work/run.log")

projected=""
over=""
if ((bench_status != 0)) || [[ -z $devices || -z $repeats || -z $load || -z $transient ]]; then
    projection="The fa chain bench gave no figures (exit status $bench_status), so no projection was made. Its last lines were:"
    projection+=$'\n\n```\n'"$(tail -n 8 "$work/fa_chain.log")"$'\n```'
    failed=1
elif ((project_status != 0)) || [[ -z $least || -z $most ]]; then
    projection="\`python3 char/characterise.py --project 5 3 16\` gave no transient counts (exit status $project_status), so no projection was made. Its last lines were:"
    projection+=$'\n\n```\n'"$(tail -n 8 "$work/project.log")"$'\n```'
    failed=1
elif [[ -z $stage_s ]]; then
    projection="The characterise stage was not reached, so no projection was made."
    failed=1
else
    for bound in least most; do
        count=$((${!bound} * compressors * corners))
        seconds=$(awk -v stage="$stage_s" -v count="$count" -v transient="$transient" -v sessions="$sessions" \
            -v load="$load" 'BEGIN { printf "%.1f", stage + (count * transient + sessions * load) / 2 }')
        within=$(awk -v seconds="$seconds" -v share="$share_s" 'BEGIN { print (seconds <= share) ? "yes" : "no" }')
        if [[ $within == no ]]; then
            over+="${over:+, }$bound ($seconds s)"
        fi
        projected+="| $bound | $count | $seconds | $within |"$'\n'
    done
    if [[ -z $over ]]; then
        closing="Every projection is within the stage's share of $((share_s / 60)) minutes."
    else
        closing="The projection exceeds the stage's share of $((share_s / 60)) minutes for: $over."
    fi
    projection="The transient of two extracted sky130_fd_sc_hd__fa_1 chained through COUT ($devices devices, close to the 52 to 66 transistors of gird_cmp42_1) was timed in the same clone after \`.ci/run\`, by \`taskset -c 0 python3 bench/fa_chain/run.py\`. The bench runs as the characteriser does, with one ngspice session in pipe mode on one thread at tt, a rising edge on A of the first adder that travels through both carries, a 0.1 ns input slew and 5 fF on each output. The transient time is the median of $repeats repeats, each with the alter commands that set the grid point before it, and the model loading is the start of the session up to its first answer.

| figure | value |
|---|---|
| one transient with its alter commands and measurements (s) | $transient |
| model loading of one session (s) | $load |
| transients of one compressor at one corner, least | $least |
| transients of one compressor at one corner, most | $most |

The stage was projected for gird_cmp42_1 and gird_cmp42_2 at tt and ss on two cores. Each projection is the stage's measured time in this run ($stage_s s) plus half the sum of the transients times the transient time and of $sessions sessions (5 input pins, 2 compressors, 2 corners) times the model loading. Every transient is counted at its tt time, although the ss corner at 1.6 V and 100 C may take longer.

| projection | transients | stage (s) | within $((share_s / 60)) min |
|---|---|---|---|
${projected%$'\n'}

$closing"
fi

cat >"$report" <<EOF
Made by scripts/ci-budget.sh on $date from commit $commit, which ran \`taskset -c 0,1 bash .ci/run\` and then \`taskset -c 0 python3 bench/fa_chain/run.py\` in a fresh clone.

# CI budget

Every stage of \`.ci/run\` was timed in a clone of the committed tree, pinned to two cores and with an empty home folder, as CI runs it. The budgets share out the 60 minutes that CI may take. The total is the wall time of the whole run.

| stage | wall time (s) | budget (min) | within budget |
|---|---|---|---|
$table

$outcome Its last line from signoff was: ${verdict:-none}.

## Characterise stage with two compressors

$projection
EOF

cat "$report"
exit "$failed"
