#!/bin/bash
# drc_klayout LIB CELL: kit KLayout deck (feol beol offgrid) in one run on the shipped cell GDS, its tap
# wrapper and its abutment array, both built by reference from the shipped GDS (klayout_drc.py).
# PASS on 0 items.
source "$(dirname "$0")/common.sh"
need_prep
KITGDS=$PDK_ROOT/sky130A/libs.ref/$FIRA_KIT/gds/$FIRA_KIT.gds
"$PYTHON_EXE" "$SIGNOFF/klayout_drc.py" "$OUT" "${TOP}__klbatch" "$OUT/$TOP.gds" "$KITGDS" \
    "${FIRA_KIT}__tapvpwrvgnd_1" "${FIRA_KIT}__inv_1" >> "$LOG" 2>&1
total=$(sed -n 's/^FIRA total //p' "$LOG")
[ -n "$total" ] || verdict FAIL "deck or report reading failed (see $LOG)"
[ "$total" -eq 0 ] && verdict PASS "0 items"
rules=$(sed -n 's/^FIRA item \([^|]*\) |.*/\1/p' "$LOG" | sort | uniq -c | awk '{printf "%s:%s ", $2, $1}' | sed 's/ $//')
verdict FAIL "$total items, rules: $rules"
