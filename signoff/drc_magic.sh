#!/bin/bash
# drc_magic LIB CELL: Magic drc(full) on tap wrapper + abutment array; PASS on 0 error boxes.
source "$(dirname "$0")/common.sh"
need_prep
rm -f "$OUT/${TOP}__tapwrap.mag" "$OUT/${TOP}__array.mag"
run_magic "$SIGNOFF/drc_magic.tcl"
total=$(sed -n 's/^FIRA total //p' "$LOG")
[ -n "$total" ] || verdict FAIL "Magic did not finish (see $LOG)"
counts=$(sed -n 's/^FIRA count [^ ]*__\([a-z]*\) /\1=/p' "$LOG" | paste -sd' ')
if [ "$total" -eq 0 ]; then verdict PASS "0 errors ($counts)"; fi
rules=$(sed -n 's/^FIRA err [^|]*| \(.*(\([^()]*\))\) |.*/\2/p' "$LOG" | sort | uniq -c | awk '{printf "%s:%s ", $2, $1}' | sed 's/ $//')
verdict FAIL "$total errors ($counts) rules: $rules"
