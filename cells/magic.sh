#!/usr/bin/env bash
# Runs one leaf cell generator in batch Magic; fails unless it wrote its GDS cleanly.
set -euo pipefail
cell=$1
out=${2:-build/gds}
log=build/log/$cell.magic.txt
mkdir -p "$out" build/log
rm -f "$out/$cell.gds"
export RISTEP_PARAMS="${RISTEP_PARAMS:-} out $out"
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    "cells/$cell.tcl" </dev/null >"$log" 2>&1 || true
if grep -q "^Error" "$log" || [ ! -s "$out/$cell.gds" ]; then
    echo "magic: $cell failed, see $log" >&2
    grep "^Error" "$log" >&2 || true
    exit 1
fi
