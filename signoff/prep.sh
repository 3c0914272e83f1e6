#!/bin/bash
# prep LIB CELL: copy cells/LIB/CELL.mag to build/LIB/CELL/fira_LIB__CELL.mag (cell name with
# library prefix) and write the GDS we ship, build/LIB/CELL/fira_LIB__CELL.gds (flat).
source "$(dirname "$0")/common.sh"
rm -f "$OUT/$TOP.mag" "$OUT/$TOP.gds"
[ -f "$SRC_MAG" ] || verdict FAIL "missing layout $SRC_MAG"
if grep -q '^string GDS_FILE' "$SRC_MAG"; then
    verdict FAIL "$SRC_MAG has a GDS_FILE property (Magic would copy that GDS instead of writing the shapes)"
fi
cp "$SRC_MAG" "$OUT/$TOP.mag"
run_magic "$SIGNOFF/prep.tcl"
# Magic loads a bad file as an empty or partial cell and goes on: read what it said while loading.
bad=$(sed -n '/^FIRA load begin/,/^FIRA load end/p' "$LOG" |
      grep -E 'format error|Creating new cell|couldn.t be read|Unrecognized|has technology|[Ee]rror|not found|Unknown' | head -3 | tr '\n' ' ')
[ -z "$bad" ] || verdict FAIL "Magic rejects $SRC_MAG: $bad"
grep -q '^FIRA bbox ok' "$LOG" || verdict FAIL "$SRC_MAG: $(grep -m1 '^FIRA bbox' "$LOG" || echo 'Magic did not finish')"
[ -s "$OUT/$TOP.gds" ] || verdict FAIL "no GDS written for $SRC_MAG"
verdict PASS "$TOP.gds $(stat -c %s "$OUT/$TOP.gds") bytes"
