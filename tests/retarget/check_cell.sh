#!/bin/bash
# check_cell.sh DIR CELL [LIB]: sign-off of one retargeted cell DIR/CELL.mag as a lone cell (no taps
# of the row exist yet): Magic DRC in full style, every error box of `drc listall why` counted per
# rule; extraction (ext2spice lvs) and netgen LVS against the hand CDL cells/LIB/CELL.cdl.
# The same DRC on a 3x4 abutment array (outer rows flipped, one cell mirrored), and the kit KLayout
# deck on DIR/CELL.gds and its array (klayout_check.py).
# Writes DIR/CELL/{drc_magic,drc_klayout,lvs}.{log,verdict}; a verdict is one line, PASS or FAIL.
# Tap and latch-up rules (a lone cell has no tap) are counted apart: FIRA_TAP_RULES lists them.
set -u
DIR=$(realpath "${1:?usage: $0 DIR CELL [LIB]}")
CELL=${2:?usage: $0 DIR CELL [LIB]}
LIB=${3:-hs333}
REPO=$(cd "$(dirname "$0")/../.." && pwd)
TOP=fira_${LIB}__${CELL}
W=$DIR/$CELL
MAGICRC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
TAP_RULES=${FIRA_TAP_RULES:-'LU.2|LU.3|nwell.4|nwell.5'}
rm -rf "$W" && mkdir -p "$W"
[ -f "$DIR/$CELL.mag" ] || { echo "FAIL drc_magic $CELL missing $DIR/$CELL.mag" | tee "$W/drc_magic.verdict"; exit 1; }
cp "$DIR/$CELL.mag" "$W/$TOP.mag"
cat > "$W/check.tcl" <<EOF
load $TOP
set um [cif scale out]
drc style drc(full)
select top cell
drc check
drc catchup
set n 0
foreach {why boxes} [drc listall why] {
  foreach b \$boxes {
    lassign \$b x0 y0 x1 y1
    puts [format "FIRA err %s | (%.3f %.3f) (%.3f %.3f)" \$why [expr {\$x0*\$um}] [expr {\$y0*\$um}] [expr {\$x1*\$um}] [expr {\$y1*\$um}]]
    incr n
  }
}
puts "FIRA total \$n"
# abutment array: three rows on shared rails, outer rows flipped; cell, cell, cell mirrored, cell
lassign [property FIXED_BBOX] bx0 by0 bx1 by1
set w [expr {\$bx1 - \$bx0}]
set h [expr {\$by1 - \$by0}]
cellname create ${TOP}__array
load ${TOP}__array
foreach {y rflip} [list [expr {-\$h}] v 0 "" \$h v] {
  set x 0
  foreach o {"" "" h ""} {
    box \$x \$y \$x \$y
    set orient [string trim "\$rflip\$o"]
    if {\$orient eq "vh"} { set orient 180 }
    eval getcell $TOP \$orient
    incr x \$w
  }
}
select top cell
drc check
drc catchup
set n 0
foreach {why boxes} [drc listall why] {
  foreach b \$boxes {
    lassign \$b x0 y0 x1 y1
    puts [format "FIRA arr %s | (%.3f %.3f) (%.3f %.3f)" \$why [expr {\$x0*\$um}] [expr {\$y0*\$um}] [expr {\$x1*\$um}] [expr {\$y1*\$um}]]
    incr n
  }
}
puts "FIRA array \$n"
save ${TOP}__array
load $TOP
extract path .
extract do local
extract all
ext2spice lvs
ext2spice -o $TOP.spice
quit -noprompt
EOF
(cd "$W" && magic -dnull -noconsole -rcfile "$MAGICRC" check.tcl </dev/null > drc_magic.log 2>&1)
total=$(sed -n 's/^FIRA total //p' "$W/drc_magic.log")
atotal=$(sed -n 's/^FIRA array //p' "$W/drc_magic.log")
atap=$(grep '^FIRA arr ' "$W/drc_magic.log" | grep -cE "\\(($TAP_RULES)\\)")
arules=$(sed -n 's/^FIRA arr \(.*\) | (.*/\1/p' "$W/drc_magic.log" | sed 's/.*(\([^()]*\))$/\1/' | sort | uniq -c |
         awk '{printf "%s:%s ", $2, $1}' | sed 's/ $//')
if [ -z "$total" ]; then
  echo "FAIL drc_magic $CELL Magic did not finish (see $W/drc_magic.log)" > "$W/drc_magic.verdict"
else
  rules=$(sed -n 's/^FIRA err \(.*\) | (.*/\1/p' "$W/drc_magic.log" | sed 's/.*(\([^()]*\))$/\1/' | sort | uniq -c |
          awk '{printf "%s:%s ", $2, $1}' | sed 's/ $//')
  tap=$(sed -n 's/^FIRA err \(.*\) | (.*/\1/p' "$W/drc_magic.log" | grep -cE "\\(($TAP_RULES)\\)")
  other=$((total - tap)); aother=$((${atotal:-1} - atap))
  if [ "$other" -eq 0 ] && [ "$aother" -eq 0 ]; then
    echo "PASS drc_magic $CELL full style: lone cell 0 errors besides $tap tap/latch-up (${rules:-none}); 3x4 abutment array 0 besides $atap tap/latch-up" > "$W/drc_magic.verdict"
  else
    echo "FAIL drc_magic $CELL full style: lone cell $other errors (+$tap tap/latch-up) $rules; array ${atotal:-?} total, $aother not tap: $arules" > "$W/drc_magic.verdict"
  fi
fi
CDL=$REPO/cells/$LIB/$CELL.cdl
if [ ! -f "$CDL" ]; then
  echo "FAIL lvs $CELL missing schematic $CDL" > "$W/lvs.verdict"
elif [ ! -s "$W/$TOP.spice" ]; then
  echo "FAIL lvs $CELL extraction wrote no netlist" > "$W/lvs.verdict"
else
  cp "$CDL" "$W/$TOP.schematic.spice"
  (cd "$W" && netgen -batch lvs "$TOP.spice $TOP" "$TOP.schematic.spice $TOP" \
      "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl" lvs.out </dev/null > lvs.log 2>&1)
  R=$W/lvs.out
  if grep -q 'failed pin matching' "$R" 2>/dev/null; then
    echo "FAIL lvs $CELL pin matching failed" > "$W/lvs.verdict"
  elif grep -q 'Property errors were found' "$R" 2>/dev/null; then
    echo "FAIL lvs $CELL property (W/L) errors" > "$W/lvs.verdict"
  elif grep -q '^Final result: Circuits match uniquely\.' "$R" 2>/dev/null; then
    echo "PASS lvs $CELL circuits match uniquely" > "$W/lvs.verdict"
  else
    echo "FAIL lvs $CELL $(grep -m1 -E '^Final result|Netlists do not match' "$R" 2>/dev/null || echo 'no netgen result')" > "$W/lvs.verdict"
  fi
fi
GDS=$DIR/$CELL.gds
if [ ! -s "$GDS" ]; then
  echo "FAIL drc_klayout $CELL missing $GDS" > "$W/drc_klayout.verdict"
else
  "${PYTHON_EXE:-python3}" "$REPO/tests/retarget/klayout_check.py" "$GDS" "$W" > "$W/drc_klayout.log" 2>&1
  kt=$(sed -n 's/^FIRA total //p' "$W/drc_klayout.log")
  krules=$(sed -n 's/^FIRA item \([^|]*\) |.*/\1/p' "$W/drc_klayout.log" | sort | uniq -c | awk '{printf "%s:%s ", $2, $1}')
  if [ "$kt" = 0 ]; then echo "PASS drc_klayout $CELL kit deck (feol beol offgrid): 0 items on the cell and its 3x4 array" > "$W/drc_klayout.verdict"
  else echo "FAIL drc_klayout $CELL kit deck: ${kt:-no result} items $krules" > "$W/drc_klayout.verdict"; fi
fi
cat "$W/drc_magic.verdict" "$W/drc_klayout.verdict" "$W/lvs.verdict"
grep -q '^PASS' "$W/drc_magic.verdict" && grep -q '^PASS' "$W/drc_klayout.verdict" && grep -q '^PASS' "$W/lvs.verdict"
