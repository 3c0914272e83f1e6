#!/bin/bash
# extract_rc LIB CELL: Magic extraction with parasitic R (extresist) and C (coupling, cthresh 0)
# to build/LIB/CELL/fira_LIB__CELL.rc.spice, for other people's benches.  PASS when the file has
# .subckt <top> with the CDL's pin names (or at least the four supply pins without a CDL),
# transistors, and R and C elements.
source "$(dirname "$0")/common.sh"
need_prep
D=$OUT/rc
RC=$OUT/$TOP.rc.spice
rm -rf "$D" "$RC"; mkdir -p "$D"
run_magic "$SIGNOFF/extract_rc.tcl" "$D"
[ -s "$D/$TOP.rc.spice" ] || verdict FAIL "extraction wrote no $TOP.rc.spice (see $LOG)"
cp "$D/$TOP.rc.spice" "$RC"
pins=$(subckt_pins "$RC" "$TOP")
[ -n "$pins" ] || verdict FAIL "$RC has no .subckt $TOP"
if [ -f "$SRC_CDL" ]; then
    want=$(subckt_pins "$SRC_CDL" "$TOP")
    [ "$pins" = "$want" ] || verdict FAIL "pins [$pins] differ from CDL [$want]"
else
    for p in VGND VNB VPB VPWR; do
        [[ " $pins " == *" $p "* ]] || verdict FAIL "pin $p missing in [$pins]"
    done
fi
nx=$(grep -c '^X.* sky130_fd_pr__' "$RC"); nr=$(grep -c '^R' "$RC"); nc=$(grep -c '^C' "$RC")
[ "$nx" -gt 0 ] || verdict FAIL "no transistors in $RC"
[ "$nr" -gt 0 ] && [ "$nc" -gt 0 ] || verdict FAIL "no parasitics in $RC (R=$nr C=$nc)"
verdict PASS "$TOP.rc.spice devices=$nx R=$nr C=$nc pins=[$pins]"
