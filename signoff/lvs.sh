#!/bin/bash
# lvs LIB CELL: Magic extraction (ext2spice lvs) of the prefixed cell against the hand CDL
# cells/LIB/CELL.cdl with netgen and the kit setup.  PASS only on "Final result: Circuits match
# uniquely." with no pin-matching failure and no property (W/L) errors: netgen exits 0 either way,
# and still prints "Final result: Circuits match uniquely." when a W or L differs.
source "$(dirname "$0")/common.sh"
need_prep
[ -f "$SRC_CDL" ] || verdict FAIL "missing schematic $SRC_CDL"
grep -qi "^\.subckt[[:space:]]\+$TOP[[:space:]]" "$SRC_CDL" || verdict FAIL "$SRC_CDL has no .subckt $TOP"
D=$OUT/lvs
rm -rf "$D"; mkdir -p "$D"
# netgen picks its reader from the file name and rejects *.cdl that does not start with a comment
cp "$SRC_CDL" "$D/$TOP.schematic.spice"
run_magic "$SIGNOFF/extract_lvs.tcl" "$D"
[ -s "$D/$TOP.spice" ] || verdict FAIL "extraction wrote no $TOP.spice (see $LOG)"
(cd "$D" && netgen -batch lvs "$TOP.spice $TOP" "$TOP.schematic.spice $TOP" \
    "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl" lvs.out -json </dev/null) >> "$LOG" 2>&1
R=$D/lvs.out
[ -s "$R" ] || verdict FAIL "netgen wrote no report (see $LOG)"
sed -n '/^Subcircuit summary:/,$p' "$R" >> "$LOG"
if grep -q 'failed pin matching' "$R"; then
    verdict FAIL "pin matching failed: $(grep -m1 -i 'failed pin matching' "$R")"
fi
if grep -q 'Property errors were found' "$R"; then
    verdict FAIL "property errors: $(grep -A2 'with property errors' "$R" | tail -n +2 | tr -s ' \n' ' ' | cut -c1-200)"
fi
grep -q '^Final result: Circuits match uniquely\.' "$R" && verdict PASS "circuits match uniquely"
why=$(grep -m1 -E '^Final result|Netlists do not match|Cell pin lists' "$R" || echo 'no final result')
verdict FAIL "$why (see $R)"
