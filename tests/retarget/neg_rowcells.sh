#!/bin/bash
# Negative test of the hs333 row-cell checks (check_cell.sh): damaged copies of freshly drawn row cells
# must fail, the good copies must pass (control).
#   1. tap_1 without its n-tap contacts: the n-well is no longer tied to VPWR, power LVS must FAIL and
#      Magic DRC must FAIL (nwell.4: an n-well with no metal-connected n-tap)
#   2. fill_1 with a met1 bar from the VGND rail to the VPWR rail (a short): power
#      LVS must FAIL
#   3. fill_2 with its n-well stopped 0.5 um short of the cell edge: Magic DRC must FAIL in the array
#   4. tie_x1's extracted netlist with HI and LO swapped inside: the DC test (char/tie_dc.py) must FAIL,
#      the good netlist must PASS
#   usage: tests/retarget/neg_rowcells.sh DIR      (DIR holds the built tap_1 and fills, e.g. build/hs333)
set -u
REPO=$(cd "$(dirname "$0")/../.." && pwd)
SRC=$(realpath "${1:?usage: $0 DIR}")
S=$REPO/build/_neg/rowcells
rm -rf "$S"; mkdir -p "$S/good" "$S/bad"
bad=0
cp "$SRC"/tap_1.* "$SRC"/fill_1.* "$SRC"/fill_2.* "$S/good/"
cp "$SRC"/tap_1.* "$SRC"/fill_1.* "$SRC"/fill_2.* "$S/bad/"
export FIRA_HS333_TAP=$S/good/tap_1.mag
# 1: drop the nsubdiffcont section of the tap (its GDS too, redrawn from the damaged .mag below)
awk '/^<< nsubdiffcont >>/{skip=1; next} /^<< /{skip=0} !skip' "$SRC/tap_1.mag" > "$S/bad/tap_1.mag"
# 2: a met1 bar from the VGND rail to the VPWR rail across fill_1 (the fillers carry no li1 since c5b231c:
#    an li1 bar shorted nothing there and the damage was not caught)
awk '{print} /^<< metal1 >>/{print "rect 40 0 74 666"}' "$SRC/fill_1.mag" > "$S/bad/fill_1.mag"
# 3: fill_2's n-well ends 0.5 um inside the cell on the right
sed -E '/^<< nwell >>/{n; s/^rect (-?[0-9]+) ([0-9]+) ([0-9]+) ([0-9]+)$/rect \1 \2 92 \4/}' "$SRC/fill_2.mag" > "$S/bad/fill_2.mag"
for c in tap_1 fill_1 fill_2; do
  cmp -s "$SRC/$c.mag" "$S/bad/$c.mag" && { echo "FAIL: damage to $c changed nothing"; bad=1; }
  # GDS of the damaged copy, for the KLayout part
  (cd "$S/bad" && cp $c.mag fira_hs333__$c.mag && printf 'load fira_hs333__%s\ngds write %s\nquit -noprompt\n' $c $c > g.tcl &&
   magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" g.tcl </dev/null >/dev/null 2>&1)
done
for c in tap_1 fill_1 fill_2; do
  "$REPO/tests/retarget/check_cell.sh" "$S/good" $c > "$S/good_$c.out" 2>&1 || { echo "CONTROL FAILED: good $c"; cat "$S/good_$c.out"; bad=1; }
  "$REPO/tests/retarget/check_cell.sh" "$S/bad" $c > "$S/bad_$c.out" 2>&1
  echo "damaged $c:"; sed 's/^/  /' "$S/bad_$c.out"
done
grep -q '^FAIL lvs tap_1' "$S/bad_tap_1.out" || { echo "NOT CAUGHT 1: power LVS of tap_1 without n-tap contacts"; bad=1; }
grep -q '^FAIL drc_magic tap_1.*nwell.4' "$S/bad_tap_1.out" || { echo "NOT CAUGHT 1: DRC (nwell.4) of tap_1 without n-tap contacts"; bad=1; }
grep -q '^FAIL lvs fill_1' "$S/bad_fill_1.out" || { echo "NOT CAUGHT 2: power LVS of fill_1 with VPWR shorted to VGND"; bad=1; }
grep -q '^FAIL drc_magic fill_2' "$S/bad_fill_2.out" || { echo "NOT CAUGHT 3: DRC of fill_2 with a short n-well"; bad=1; }
# 4: the tie cell (checked by check_cell.sh into DIR/tie_x1/rc)
RC=$SRC/tie_x1/rc/fira_hs333__tie_x1.rc.spice
if [ -s "$RC" ]; then
  sed -E '/^\.subckt/!{s/\bHI\b/@@/g; s/\bLO\b/HI/g; s/@@/LO/g}' "$RC" > "$S/tie_swapped.spice"
  good=$(python3 "$REPO/char/tie_dc.py" --netlist "$RC" --workdir "$S/tie_good")
  badv=$(python3 "$REPO/char/tie_dc.py" --netlist "$S/tie_swapped.spice" --workdir "$S/tie_bad")
  echo "tie good: $good"; echo "tie damaged: $badv"
  [[ $good == PASS* ]] || { echo "CONTROL FAILED 4: the good tie_x1 fails its DC test"; bad=1; }
  [[ $badv == FAIL* ]] || { echo "NOT CAUGHT 4: tie_x1 with HI and LO swapped"; bad=1; }
else
  echo "FAIL 4: no extracted tie_x1 netlist $RC"; bad=1
fi
exit $bad
