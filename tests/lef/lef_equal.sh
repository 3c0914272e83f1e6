#!/usr/bin/env bash
# Committed LEF against regenerated: tests/lef/lef_equal.sh LIB COMMITTED_DIR REGENERATED_DIR CELL...
# One line per cell; last line PASS/FAIL naming the first cell that differs and its first differing line.
set -u
LIB=${1:?usage: $0 LIB COMMITTED REGENERATED CELL...}; A=${2:?}; B=${3:?}; shift 3
first=""
for c in "$@"; do
  if [ ! -f "$A/$c.lef" ]; then msg="$c: no committed $A/$c.lef (make lef-$LIB)"
  elif [ ! -f "$B/$c.lef" ]; then msg="$c: no regenerated $B/$c.lef"
  elif cmp -s "$A/$c.lef" "$B/$c.lef"; then echo "same $c"; continue
  else
    n=$(awk 'NR==FNR { a[FNR] = $0; na = FNR; next }
             !(FNR in a) || a[FNR] != $0 { print FNR; found = 1; exit }
             END { if (!found) print FNR + 1 }' "$A/$c.lef" "$B/$c.lef")
    msg="$c: $A/$c.lef line $n '$(sed -n "${n}p" "$A/$c.lef")' vs regenerated '$(sed -n "${n}p" "$B/$c.lef")'"
  fi
  echo "DIFF $msg"
  [ -n "$first" ] || first=$msg
done
if [ -z "$first" ]; then echo "PASS lef_equal $LIB $# committed LEF equal the regenerated ones"
else echo "FAIL lef_equal $LIB $first"; exit 1; fi
