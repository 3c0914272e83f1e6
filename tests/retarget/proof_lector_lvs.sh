#!/bin/bash
# LECTOR proof on hs333: the retargeted lat_pl_x1 (DIR/lat_pl_x1.mag, .gds from fira retarget) checked by
# tests/retarget/check_cell.sh against tests/cases/hs333_lat_pl_x1_lct_self.cdl, the hs333 hand CDL with one
# leakage-control transistor's gate tied to its own source, must FAIL LVS; as a control the same run
# against the good cells/hs333/lat_pl_x1.cdl must PASS (so a broken harness cannot pass this test).
# Scratch copies in build/_proof/lector_hs333.  Prints one verdict line; exit 0 on PASS (damage caught).
#   usage: tests/retarget/proof_lector_lvs.sh [DIR]        (default build/hs333)
set -u
REPO=$(cd "$(dirname "$0")/../.." && pwd)
DIR=$(realpath "${1:-$REPO/build/hs333}")
CELL=lat_pl_x1
GOOD=$REPO/cells/hs333/$CELL.cdl
BAD=$REPO/tests/cases/hs333_${CELL}_lct_self.cdl
T0=$(date +%s.%N)
el() { awk -v a="$T0" -v b="$(date +%s.%N)" 'BEGIN{printf "%.1fs", b-a}'; }
for f in "$DIR/$CELL.mag" "$DIR/$CELL.gds" "$GOOD" "$BAD"; do
  [ -f "$f" ] || { echo "FAIL proof_lector_lvs_hs333 missing $f $(el)"; exit 1; }
done
nd=$(diff <(grep -v '^\*' "$GOOD") <(grep -v '^\*' "$BAD") | grep -c '^[<>] X')
if [ "$nd" -ne 2 ]; then
  echo "FAIL proof_lector_lvs_hs333 $BAD is not cells/hs333/$CELL.cdl with one device changed ($nd lines differ); regenerate it $(el)"; exit 1
fi
S=$REPO/build/_proof/lector_hs333
rm -rf "$S"
for k in good bad; do
  mkdir -p "$S/$k"; cp "$DIR/$CELL.mag" "$DIR/$CELL.gds" "$S/$k/"
done
FIRA_CDL=$GOOD "$REPO/tests/retarget/check_cell.sh" "$S/good" $CELL > /dev/null 2>&1
FIRA_CDL=$BAD "$REPO/tests/retarget/check_cell.sh" "$S/bad" $CELL > /dev/null 2>&1
good=$(cat "$S/good/$CELL/lvs.verdict" 2>/dev/null || echo "no lvs verdict")
bad=$(cat "$S/bad/$CELL/lvs.verdict" 2>/dev/null || echo "no lvs verdict")
echo "control (good CDL): $good" >&2
echo "damaged (LCT gate on its own source): $bad" >&2
if [[ $good != PASS* ]]; then
  echo "FAIL proof_lector_lvs_hs333 control LVS with the good CDL did not pass: $good $(el)"; exit 1
fi
if [[ $bad == FAIL* ]]; then
  echo "PASS proof_lector_lvs_hs333 LVS of the retargeted $CELL catches the LCT gate tied to its own source (${bad#FAIL lvs $CELL }) $(el)"; exit 0
fi
echo "FAIL proof_lector_lvs_hs333 LVS did not catch the LCT gate tied to its own source: $bad $(el)"; exit 1
