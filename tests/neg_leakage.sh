#!/bin/bash
# Negative test of issue 3's leakage checks: each damaged copy must be caught.
#   1. sleepy-keeper proof, extracted lat_pk_x1 with its D-path clock nfet (gate GATE, not on VGND) tied on
#      (gate to VPWR): with GATE closed D must no longer be held off, part B must FAIL.
#   2. sleepy-keeper proof, the good extracted netlist against a stated swing no cell can meet (q1_min
#      above the supply, q0_max below ground): the swing check must FAIL.
#   3. leakage sweep, lat_pl_x1's hand CDL without its feedback data pfet (XPi): a held state is lost,
#      the sweep must FAIL.
#   4. leakage sweep, the good CDLs in the same scratch folder: must PASS (control, so that 3 is the
#      damage and not the harness).
# Exit 0 when every damaged copy is caught and the control passes.
#   usage: tests/neg_leakage.sh [sleepy|sweep|all]      (default all)
set -u
WHAT=${1:-all}
REPO=$(cd "$(dirname "$0")/.." && pwd)
S=$REPO/build/_neg/leakage_$WHAT${FIRA_NEG_TAG:+_$FIRA_NEG_TAG}   # FIRA_NEG_TAG: a scratch folder of its own
rm -rf "$S"; mkdir -p "$S/cells/hd272"
RC=${FIRA_PK_RC:-$REPO/build/hd272/lat_pk_x1/fira_hd272__lat_pk_x1.rc.spice}   # FIRA_PK_RC: another extraction (hs333)
SWING=${FIRA_PK_SWING:-}   # FIRA_PK_SWING: the stated levels that go with it; FIRA_PK_LIB: its library (hd272)
bad=0
if [ "$WHAT" != sweep ]; then
[ -s "$RC" ] || { echo "FAIL no extracted netlist $RC"; exit 1; }

# 1: D-path clock nfet always on
awk '$1 ~ /^X/ && $6 ~ /nfet/ && $3 ~ /^GATE(\.|$)/ && $2 !~ /^VGND/ && $4 !~ /^VGND/ && !done { $3 = "VPWR"; done = 1 }
     { print }' "$RC" > "$S/pk_clock_on.spice"
if cmp -s "$RC" "$S/pk_clock_on.spice"; then echo "FAIL 1: no D-path clock nfet found to damage"; bad=1
else
  out=$(python3 "$REPO/char/leakage/sleepy_keeper.py" --lib "${FIRA_PK_LIB:-hd272}" --corner tt_025C_1v80 --netlist "$S/pk_clock_on.spice" ${SWING:+--swing "$SWING"} \
        --workdir "$S/sk1" 2>"$S/sk1.log" | tail -n 1)
  echo "1: $out"
  [[ $out == FAIL* ]] || { echo "NOT CAUGHT 1: D-path clock nfet tied on"; bad=1; }
fi

# 2: a stated swing the cell cannot meet
printf 'tt_025C_1v80 q1_min 2.50 q0_max -0.50\n' > "$S/impossible.swing"
out=$(python3 "$REPO/char/leakage/sleepy_keeper.py" --lib "${FIRA_PK_LIB:-hd272}" --corner tt_025C_1v80 --netlist "$RC" --swing "$S/impossible.swing" \
      --workdir "$S/sk2" 2>"$S/sk2.log" | tail -n 1)
echo "2: $out"
[[ $out == FAIL* ]] || { echo "NOT CAUGHT 2: impossible stated swing"; bad=1; }
fi
[ "$WHAT" = sleepy ] && exit $bad

# 3 and 4: the sweep on a damaged and on the good lat_pl_x1 (with the plain lat_p_x1 beside it)
cp "$REPO/cells/hd272/lat_p_x1.cdl" "$S/cells/hd272/"
grep -v '^XPi ' "$REPO/cells/hd272/lat_pl_x1.cdl" > "$S/cells/hd272/lat_pl_x1.cdl"
if cmp -s "$REPO/cells/hd272/lat_pl_x1.cdl" "$S/cells/hd272/lat_pl_x1.cdl"; then echo "FAIL 3: XPi not found"; bad=1; fi
out=$(python3 "$REPO/char/leakage/sweep.py" --corner tt_025C_1v80 --cell-dir "$S/cells" --out "" \
      --workdir "$S/sweep_bad" lat_pl_x1 2>"$S/sweep_bad.log" | tail -n 1)
echo "3: $out"
[[ $out == FAIL* ]] || { echo "NOT CAUGHT 3: lat_pl_x1 without its feedback pfet"; bad=1; }
cp "$REPO/cells/hd272/lat_pl_x1.cdl" "$S/cells/hd272/lat_pl_x1.cdl"
out=$(python3 "$REPO/char/leakage/sweep.py" --corner tt_025C_1v80 --cell-dir "$S/cells" --out "" \
      --workdir "$S/sweep_good" lat_pl_x1 2>"$S/sweep_good.log" | tail -n 1)
echo "4 (control): $out"
[[ $out == PASS* ]] || { echo "CONTROL FAILED 4: the good lat_pl_x1 does not pass the sweep"; bad=1; }
exit $bad
