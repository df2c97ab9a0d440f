#!/usr/bin/env bash
# deliberate test bug: deletes one mcon of a double mcon in a built cell and rewrites its GDS and LEF,
# so the contact report must fail
# tests/faults/drop_mcon.sh CELL LABEL, from the project's root
set -euo pipefail

if [[ $# -ne 2 ]]; then
    echo "usage: tests/faults/drop_mcon.sh CELL LABEL" >&2
    exit 2
fi
cell=$1
label=$2

# signoff runs the fault in a copy of the project, so every path stays relative
if [[ ! -f scripts/magic/views.tcl || ! -f tests/faults/drop_mcon.tcl ]]; then
    echo "drop_mcon.sh: run it from the project's root" >&2
    exit 2
fi
if [[ -z ${PDK_ROOT:-} ]]; then
    echo "drop_mcon.sh: PDK_ROOT is not set" >&2
    exit 2
fi
magicrc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
gds=${GIRD_GDS_DIR:-build/gds}/$cell.gds

# magic can exit 0 after a script error, so the GDS is checked as well
GIRD_CELL=$cell GIRD_LABEL=$label magic -dnull -noconsole -rcfile "$magicrc" \
    tests/faults/drop_mcon.tcl </dev/null
GIRD_CELL=$cell magic -dnull -noconsole -rcfile "$magicrc" scripts/magic/views.tcl </dev/null
if [[ ! -s $gds ]]; then
    echo "drop_mcon.sh: magic wrote no $gds" >&2
    exit 1
fi
