#!/bin/bash
# LECTOR proof (issue 3): a schematic of lat_pl_x1 with one leakage-control transistor's gate tied to its
# own source (tests/cases/lat_pl_x1_lct_self.cdl) must FAIL the sign-off LVS against the drawn layout.
# The drawn cells/hd272/lat_pl_x1.mag and the damaged CDL are copied into a scratch library
# (FIRA_CELLS=build/_proof/lector/cells, as the negative tests do); signoff/prep.sh and signoff/lvs.sh run
# there.  As a control the same scratch run with the good CDL must PASS, so a broken harness cannot pass
# this test.  Prints one verdict line; exits 0 on PASS (damage caught), 1 otherwise.
#   usage: tests/proof_lector_lvs.sh [LIB] [CELL]      (default hd272 lat_pl_x1)
set -u
REPO=$(cd "$(dirname "$0")/.." && pwd)
LIB=${1:-hd272}
CELL=${2:-lat_pl_x1}
BAD=$REPO/tests/cases/${CELL}_lct_self.cdl
T0=$(date +%s.%N)
el() { awk -v a="$T0" -v b="$(date +%s.%N)" 'BEGIN{printf "%.1fs", b-a}'; }
for f in "$REPO/cells/$LIB/$CELL.mag" "$REPO/cells/$LIB/$CELL.cdl" "$BAD"; do
    [ -f "$f" ] || { echo "FAIL proof_lector_lvs $CELL missing $f $(el)"; exit 1; }
done
# the damaged copy must be the current schematic with exactly one device line changed
nd=$(diff <(grep -v '^\*' "$REPO/cells/$LIB/$CELL.cdl") <(grep -v '^\*' "$BAD") | grep -c '^[<>] X')
if [ "$nd" -ne 2 ]; then
    echo "FAIL proof_lector_lvs $CELL $BAD is not cells/$LIB/$CELL.cdl with one device changed ($nd lines differ); regenerate it $(el)"; exit 1
fi
S=$REPO/build/_proof/lector
rm -rf "$S"; mkdir -p "$S/good/cells/$LIB" "$S/bad/cells/$LIB"
cp "$REPO/cells/$LIB/$CELL.mag" "$S/good/cells/$LIB/"; cp "$REPO/cells/$LIB/$CELL.cdl" "$S/good/cells/$LIB/"
cp "$REPO/cells/$LIB/$CELL.mag" "$S/bad/cells/$LIB/";  cp "$BAD" "$S/bad/cells/$LIB/$CELL.cdl"
run() {   # run KIND: prep + lvs in the scratch library KIND, echo the lvs verdict
    ( export FIRA_CELLS=$S/$1/cells FIRA_BUILD=$S/$1/build
      "$REPO/signoff/prep.sh" "$LIB" "$CELL" >/dev/null && "$REPO/signoff/lvs.sh" "$LIB" "$CELL" >/dev/null
      cat "$FIRA_BUILD/$LIB/$CELL/lvs.verdict" 2>/dev/null || echo "no lvs verdict" )
}
good=$(run good)
bad=$(run bad)
echo "control (good CDL): $good" >&2
echo "damaged (LCT gate on its own source): $bad" >&2
if [[ $good != PASS* ]]; then
    echo "FAIL proof_lector_lvs $CELL control LVS with the good CDL did not pass: $good $(el)"; exit 1
fi
if [[ $bad == FAIL* ]]; then
    echo "PASS proof_lector_lvs $CELL LVS catches the LCT gate tied to its own source (${bad#FAIL lvs $CELL }) $(el)"; exit 0
fi
echo "FAIL proof_lector_lvs $CELL LVS did not catch the LCT gate tied to its own source: $bad $(el)"; exit 1
