#!/usr/bin/env bash
# The characterizer on bad input (make check: build/lib/bad_char.verdict): each case must exit non-zero,
# name the cell, the corner and the arc or cause, and leave no result (so no Liberty holds that cell).
#   1 no extracted netlist                  2 an output cut from its driver (a measurement never triggers)
#   3 a run that cannot converge (a second supply of another voltage across VPWR and VGND)
#   4 fira liberty with a result missing    5 a truncated result file
set -u
cd "$(dirname "$0")/../.."
F=build/bin/fira
W=build/lib/bad
rm -rf $W; mkdir -p $W
cell=${1:-lat_p_x1}
N=build/hs333/$cell/rc/fira_hs333__$cell.rc.spice
[ -s "$N" ] || { echo "FAIL bad_char no extracted netlist $N to damage"; exit 1; }
miss=0
expect() {  # name, expected text, output file, command...
  local name=$1 want=$2 out=$3; shift 3
  "$@" > $W/$name.out 2> $W/$name.err; local rc=$?
  if [ $rc -eq 0 ]; then echo "MISS $name: exit 0"; miss=1; return; fi
  if ! grep -q -- "$want" $W/$name.err; then echo "MISS $name: message lacks '$want': $(head -c 300 $W/$name.err)"; miss=1; return; fi
  if [ -n "$out" ] && ls $out* > /dev/null 2>&1; then echo "MISS $name: left $out"; miss=1; return; fi
  echo "caught $name (exit $rc): $(head -n 1 $W/$name.err | cut -c1-200)"
}
expect no_netlist "cell $cell has no extracted netlist" $W/1.char \
  $F char --cell $cell --lib hs333 --netlist $W/none.rc.spice -o $W/1.char
# Q cut: the output port is renamed inside the subcircuit, so the port Q floats
python3 - "$N" $W/cut.rc.spice <<'PY'
import re, sys
t = open(sys.argv[1]).read()
head, _, body = t.partition("\n", ) if False else (None, None, None)
lines = t.splitlines()
out = []
inside = False
for l in lines:
    if l.lower().startswith(".subckt"):
        inside = True
        out.append(l)
        continue
    if inside and not l.lower().startswith(".ends"):
        l = re.sub(r"(?<![\w.])Q(?=[\s.]|$)", "Qcut", l)
    out.append(l)
open(sys.argv[2], "w").write("\n".join(out) + "\n")
PY
expect no_trigger "cell $cell corner tt_025C_1v80 arc D->Q" $W/2.char \
  $F char --cell $cell --lib hs333 --netlist $W/cut.rc.spice -o $W/2.char
# a second supply of another voltage across VPWR and VGND inside the cell: no solution (singular matrix)
awk 'tolower($1) == ".ends" && !d { print "Vbad VPWR VGND 1"; d = 1 } { print }' "$N" > $W/neg.rc.spice
expect no_converge "cell $cell corner tt_025C_1v80" $W/3.char \
  $F char --cell $cell --lib hs333 --netlist $W/neg.rc.spice -o $W/3.char
expect liberty_missing "cannot read" $W/4.lib \
  $F liberty --lib hs333 --corner tt_025C_1v80 -o $W/4.lib $W/none.char
printf 'fira-char 1\ncell %s\nlib hs333\ncorner tt_025C_1v80\nfamily lat_p\narea 1\n' $cell > $W/trunc.char
expect liberty_truncated "truncated" $W/5.lib \
  $F liberty --lib hs333 --corner tt_025C_1v80 -o $W/5.lib $W/trunc.char
if [ $miss -eq 0 ]; then echo "PASS bad_char 5 bad inputs refused with cell, corner and cause, no result left"
else echo "FAIL bad_char a bad input was not refused as it should be"; exit 1; fi
