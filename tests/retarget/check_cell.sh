#!/bin/bash
# check_cell.sh DIR CELL [LIB]: sign-off of one hs333 cell DIR/CELL.mag (a retargeted cell or a row cell):
# Magic DRC in full style, every error box of `drc listall why` counted per rule, on the cell between two
# hs333 taps (tap_1 of cells/hs333/rowcells.py) and on an abutment array of three rows on shared rails
# (outer rows flipped), each row tap, a run of the cell, tap, a run with one copy mirrored, tap; a run
# holds three copies, or two when three would span more than 28 um (LU.2/LU.3: 15 um to a tap).
# The kit KLayout deck on DIR/CELL.gds in the same arrangements (klayout_check.py).
# LVS: netgen against the hand CDL cells/LIB/CELL.cdl; a cell with no devices (tap, fill) has instead
# cells/LIB/CELL.power, its power nets as groups of pins that must be one net (power_lvs.py).
# The tap: $FIRA_HS333_TAP (default build/hs333/tap_1.mag, drawn by rowcells.py when missing).
# Extraction with parasitics (signoff/extract_rc.tcl) into DIR/CELL/rc/fira_LIB__CELL.rc.spice for the
# extracted simulation (char/simcheck.py --lib hs333), verdict DIR/CELL/extract_rc.verdict.
# Writes DIR/CELL/{drc_magic,drc_klayout,lvs}.{log,verdict}; a verdict is one line, PASS or FAIL.
set -u
DIR=$(realpath "${1:?usage: $0 DIR CELL [LIB]}")
CELL=${2:?usage: $0 DIR CELL [LIB]}
LIB=${3:-hs333}
REPO=$(cd "$(dirname "$0")/../.." && pwd)
TOP=fira_${LIB}__${CELL}
W=$DIR/$CELL
MAGICRC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
TAPMAG=${FIRA_HS333_TAP:-$REPO/build/hs333/tap_1.mag}
TAPGDS=${TAPMAG%.mag}.gds
if [ ! -s "$TAPMAG" ] || [ ! -s "$TAPGDS" ]; then
  python3 "$REPO/cells/hs333/rowcells.py" -o "$(dirname "$TAPMAG")" tap_1 > /dev/null
fi
TAPTOP=fira_${LIB}__tap_1
rm -rf "$W" && mkdir -p "$W"
[ -f "$DIR/$CELL.mag" ] || { echo "FAIL drc_magic $CELL missing $DIR/$CELL.mag" | tee "$W/drc_magic.verdict"; exit 1; }
cp "$DIR/$CELL.mag" "$W/$TOP.mag"
[ -f "$DIR/$CELL.gds" ] && cp "$DIR/$CELL.gds" "$W/$TOP.gds"
[ "$CELL" = tap_1 ] || cp "$TAPMAG" "$W/$TAPTOP.mag"
cat > "$W/check.tcl" <<EOF
snap internal
set um [cif scale out]
drc style drc(full)
proc fira_w {name} {
  load \$name
  lassign [property FIXED_BBOX] x0 y0 x1 y1
  return [expr {\$x1 - \$x0}]
}
proc fira_row {y rflip items} {
  global cw
  set x 0
  foreach {name o} \$items {
    box \$x \$y \$x \$y
    set orient [string trim "\$rflip\$o"]
    if {\$orient eq "vh"} { set orient 180 }
    eval getcell \$name \$orient
    incr x \$cw(\$name)
  }
}
proc fira_drc {tag} {
  global um
  select top cell
  drc check
  drc catchup
  set n 0
  foreach {why boxes} [drc listall why] {
    foreach b \$boxes {
      lassign \$b x0 y0 x1 y1
      puts [format "FIRA %s %s | (%.3f %.3f) (%.3f %.3f)" \$tag \$why [expr {\$x0*\$um}] [expr {\$y0*\$um}] [expr {\$x1*\$um}] [expr {\$y1*\$um}]]
      incr n
    }
  }
  return \$n
}
set cw($TAPTOP) [fira_w $TAPTOP]
set cw($TOP) [fira_w $TOP]
set w \$cw($TOP)
load $TOP
lassign [property FIXED_BBOX] bx0 by0 bx1 by1
set h [expr {\$by1 - \$by0}]
# the cell between two taps
cellname create ${TOP}__tapwrap
load ${TOP}__tapwrap
fira_row 0 "" [list $TAPTOP "" $TOP "" $TAPTOP ""]
puts "FIRA total [fira_drc err]"
save ${TOP}__tapwrap
# abutment array: runs of three copies (two when three would span more than 28 um) between taps
set n [expr {min(3, max(1, 5600 / \$w))}]
set run1 [lrepeat \$n $TOP ""]
set run2 [lrange [list $TOP "" $TOP h $TOP ""] 0 [expr {2 * \$n - 1}]]
set items [concat [list $TAPTOP ""] \$run1 [list $TAPTOP ""] \$run2 [list $TAPTOP ""]]
cellname create ${TOP}__array
load ${TOP}__array
fira_row [expr {-\$h}] v \$items
fira_row 0 "" \$items
fira_row \$h v \$items
puts "FIRA array [fira_drc arr]"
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
rules=$(sed -n 's/^FIRA \(err\|arr\) \(.*\) | (.*/\2/p' "$W/drc_magic.log" | sed 's/.*(\([^()]*\))$/\1/' | sort | uniq -c |
        awk '{printf "%s:%s ", $2, $1}' | sed 's/ $//')
if [ -z "$total" ] || [ -z "$atotal" ]; then
  echo "FAIL drc_magic $CELL Magic did not finish (see $W/drc_magic.log)" > "$W/drc_magic.verdict"
elif [ "$total" -eq 0 ] && [ "$atotal" -eq 0 ]; then
  echo "PASS drc_magic $CELL full style: 0 errors between hs333 taps and in the 3-row abutment array" > "$W/drc_magic.verdict"
else
  echo "FAIL drc_magic $CELL full style: $total errors between taps, $atotal in the array: $rules" > "$W/drc_magic.verdict"
fi
# netlist with parasitic R and C for the extracted simulation (cells with devices), as signoff/extract_rc
if [ ! -f "$REPO/cells/$LIB/$CELL.power" ]; then
  mkdir -p "$W/rc"
  (cd "$W/rc" && FIRA_TOP=$TOP magic -dnull -noconsole -rcfile "$MAGICRC" "$REPO/signoff/extract_rc.tcl" \
     </dev/null > ../extract_rc.log 2>&1)
  if [ -s "$W/rc/$TOP.rc.spice" ]; then echo "PASS extract_rc $CELL $TOP.rc.spice" > "$W/extract_rc.verdict"
  else echo "FAIL extract_rc $CELL no netlist (see $W/extract_rc.log)" > "$W/extract_rc.verdict"; fi
fi
CDL=${FIRA_CDL:-$REPO/cells/$LIB/$CELL.cdl}   # FIRA_CDL: another schematic (the LECTOR proof)
POWER=$REPO/cells/$LIB/$CELL.power
if [ -f "$POWER" ]; then
  python3 "$REPO/tests/retarget/power_lvs.py" "$W/$TOP.ext" "$POWER" "$CELL" > "$W/lvs.verdict" 2> "$W/lvs.log"
  [ -s "$W/lvs.verdict" ] || echo "FAIL lvs $CELL power_lvs.py wrote no verdict (see $W/lvs.log)" > "$W/lvs.verdict"
elif [ ! -f "$CDL" ]; then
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
  "${PYTHON_EXE:-python3}" "$REPO/tests/retarget/klayout_check.py" "$GDS" "$W" "$TAPGDS" > "$W/drc_klayout.log" 2>&1
  kt=$(sed -n 's/^FIRA total //p' "$W/drc_klayout.log")
  krules=$(sed -n 's/^FIRA item \([^|]*\) |.*/\1/p' "$W/drc_klayout.log" | sort | uniq -c | awk '{printf "%s:%s ", $2, $1}')
  if [ "$kt" = 0 ]; then echo "PASS drc_klayout $CELL kit deck (feol beol offgrid): 0 items on the cell between taps and in its 3-row array" > "$W/drc_klayout.verdict"
  else echo "FAIL drc_klayout $CELL kit deck: ${kt:-no result} items $krules" > "$W/drc_klayout.verdict"; fi
fi
cat "$W/drc_magic.verdict" "$W/drc_klayout.verdict" "$W/lvs.verdict"
grep -q '^PASS' "$W/drc_magic.verdict" && grep -q '^PASS' "$W/drc_klayout.verdict" && grep -q '^PASS' "$W/lvs.verdict"
