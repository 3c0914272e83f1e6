#!/bin/bash
# drc_klayout LIB CELL: kit KLayout deck (feol beol offgrid) on one batch GDS holding the shipped
# cell GDS, the tap wrapper and the abutment array (both flat, written by Magic).  PASS on 0 items.
source "$(dirname "$0")/common.sh"
need_prep
rm -f "$OUT/${TOP}__tapwrap_flat.gds" "$OUT/${TOP}__array_flat.gds"
run_magic "$SIGNOFF/drc_klayout_gds.tcl"
for f in "$TOP.gds" "${TOP}__tapwrap_flat.gds" "${TOP}__array_flat.gds"; do
    [ -s "$OUT/$f" ] || verdict FAIL "missing $f (see $LOG)"
done
"$PYTHON_EXE" "$SIGNOFF/klayout_drc.py" "$OUT" "${TOP}__klbatch" \
    "$OUT/$TOP.gds" "$OUT/${TOP}__tapwrap_flat.gds" "$OUT/${TOP}__array_flat.gds" >> "$LOG" 2>&1
total=$(sed -n 's/^FIRA total //p' "$LOG")
[ -n "$total" ] || verdict FAIL "deck or report reading failed (see $LOG)"
[ "$total" -eq 0 ] && verdict PASS "0 items"
rules=$(sed -n 's/^FIRA item \([^|]*\) |.*/\1/p' "$LOG" | sort | uniq -c | awk '{printf "%s:%s ", $2, $1}' | sed 's/ $//')
verdict FAIL "$total items, rules: $rules"
