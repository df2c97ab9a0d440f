#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."

work=build/levers
cells=(
    tests/cases/gen/gird_case_nand2
    tests/cases/gen/gird_case_aoi21
    tests/cases/gen/gird_case_oai21
    tests/cases/gen/gird_case_aoi21_mixed
    tests/cases/gen/gird_case_oai21_mixed
    cells/gird_inv_2
)

fail() {
    echo "gen_levers: $*" >&2
    exit 1
}

build() {
    local name=$1 source=$2
    cmake -S "$source" -B "$work/$name/build" -DCMAKE_BUILD_TYPE=Release >"$work/$name/cmake.log" 2>&1 ||
        fail "$name: cmake configure failed, see $work/$name/cmake.log"
    cmake --build "$work/$name/build" --target girdgen -j2 >>"$work/$name/cmake.log" 2>&1 ||
        fail "$name: build failed, see $work/$name/cmake.log"
}

measure() {
    local name=$1
    echo "gen_levers: measuring $name"
    rm -f "$work/$name.json"
    python3 scripts/gen_effort.py --girdgen "$work/$name/build/girdgen" --model style --jobs 3 \
        --json "$work/$name.json" "${cells[@]}" || fail "$name: the measurement failed"
}

patches=(bench/levers/*.patch)
[[ -e ${patches[0]} ]] || fail "no patch in bench/levers"

# every patch is applied before anything is built, to stop early on one that no longer fits
names=()
for patch in "${patches[@]}"; do
    name=$(basename "$patch" .patch)
    [[ $name != baseline ]] || fail "$patch: baseline is the name of the unpatched run"
    rm -rf "${work:?}/$name"
    mkdir -p "$work/$name"
    cp -r gen "$work/$name/gen"
    patch -p1 --batch --forward --silent -d "$work/$name" <"$patch" >"$work/$name/patch.log" 2>&1 ||
        fail "$name: $patch does not apply, see $work/$name/patch.log"
    names+=("$name")
done

rm -rf "$work/baseline"
mkdir -p "$work/baseline"
build baseline gen
measure baseline

runs=(--lever "baseline=$work/baseline.json")
for name in "${names[@]}"; do
    build "$name" "$work/$name/gen"
    measure "$name"
    runs+=(--lever "$name=$work/$name.json")
done

python3 scripts/gen_effort.py --markdown "$work/levers.md" "${runs[@]}"
echo "gen_levers: table in $work/levers.md"
