#!/usr/bin/env bash
# Cross-check of fira import by netgen: every cells/hd272/*.mag imported with --spice (one X line per
# finger) and compared with its hand CDL by netgen and the kit's setup. PASS per cell only on "Circuits
# match uniquely" with no property errors and no pin-matching failure (netgen prints "match uniquely"
# even when a W or L differs). A copy with one finger narrowed must be caught, so the check can fail.
fira=$1; fail=0; tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
[ -f "$setup" ] || { echo "FAIL no netgen setup $setup (PDK_ROOT?)"; exit 1; }
command -v netgen >/dev/null || { echo "FAIL netgen not found"; exit 1; }

lvs() {  # lvs LAYOUT.spice CELL SCHEMATIC SUBCKT -> 0 if clean; report in $tmp/$2.out
  local out=$tmp/$2.out
  (cd "$tmp" && netgen -batch lvs "$1 $2" "$3 $4" "$setup" "$out" </dev/null >"$tmp/$2.log" 2>&1)
  [ -s "$out" ] || { echo "no netgen report"; return 1; }
  grep -q 'Property errors were found' "$out" && { echo "property errors"; return 1; }
  grep -q 'failed pin matching' "$out" && { echo "pin matching failed"; return 1; }
  grep -q '^Final result: Circuits match uniquely\.' "$out" || { grep -m1 '^Final result' "$out" || echo "no final result"; return 1; }
  echo "circuits match uniquely"
}

n=0
for mag in $(awk '!/^#/ && NF {print "cells/hd272/" $1 ".mag"}' cells/hd272/cells.txt); do
  cell=$(basename "$mag" .mag); n=$((n + 1))
  if ! "$fira" import "$mag" --rules rules/hd272.tbl -o "$tmp/$cell.sym" --spice "$tmp/$cell.spice" >/dev/null 2>"$tmp/err"; then
    echo "FAIL $cell: import failed: $(cat "$tmp/err")"; fail=1; continue
  fi
  cp "cells/hd272/$cell.cdl" "$tmp/$cell.schematic.spice"  # netgen picks its reader by the file name
  if why=$(lvs "$tmp/$cell.spice" "$cell" "$tmp/$cell.schematic.spice" "fira_hd272__$cell"); then echo "ok   $cell: $why"
  else echo "FAIL $cell: $why (see $tmp/$cell.out)"; fail=1; fi
done
[ $n -gt 0 ] || { echo "FAIL no cells/hd272/*.mag"; fail=1; }

# the check must be able to fail: one finger of lat_p_x1 narrowed from 0.42 to 0.36
cell=lat_p_x1
sed '0,/w=0.42 /s//w=0.36 /' "$tmp/$cell.spice" > "$tmp/damaged.spice"
cmp -s "$tmp/$cell.spice" "$tmp/damaged.spice" && { echo "FAIL damage: nothing changed"; fail=1; }
sed -i "s/^\.subckt $cell /.subckt damaged /" "$tmp/damaged.spice"
if why=$(lvs "$tmp/damaged.spice" damaged "$tmp/$cell.schematic.spice" "fira_hd272__$cell"); then
  echo "FAIL damage: a narrowed finger passed netgen ($why)"; fail=1
else echo "ok   damaged copy caught: $why"; fi
exit $fail
