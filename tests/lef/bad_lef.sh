#!/usr/bin/env bash
# fira lef refuses bad input: exit status non-zero, nothing on stdout, a message naming file:line and
# the cause. Damaged copies of a built cell are made in a scratch folder.
#   tests/lef/bad_lef.sh FIRA BUILT.mag    (e.g. build/bin/fira build/hd272/lat_p_x1/fira_hd272__lat_p_x1.mag)
set -u
FIRA=${1:?usage: $0 FIRA BUILT.mag}; MAG=${2:?}
TPL=$(cd "$(dirname "$0")/../.." && pwd)/templates/hd272.tpl
T=build/lef/_bad; rm -rf "$T"; mkdir -p "$T"
name=$(basename "$MAG" .mag); short=${name##*__}; bad=0
# case NAME REGEX SED: damage a copy with SED, expect an error matching REGEX
case_() {
  local d=$T/$1/$short; mkdir -p "$d"  # a cell folder, as build/<lib>/<cell>/
  sed -e "$3" "$MAG" > "$d/$name.mag"
  "$FIRA" lef "$d" --template "$TPL" > "$T/$1/out" 2> "$T/$1/err"; local rc=$?
  d=$T/$1
  if [ $rc -ne 0 ] && [ ! -s "$d/out" ] && grep -qE "$2" "$d/err"; then echo "ok   $1: $(cat "$d/err")"
  else echo "MISS $1: exit $rc, stdout $(wc -c < "$d/out") bytes, stderr: $(cat "$d/err")"; bad=1; fi
}
case_ no_bbox       "$name.mag: no FIXED_BBOX" '/FIXED_BBOX/d'
case_ bad_bbox      "$name.mag:[0-9]+: FIXED_BBOX: expected" 's/FIXED_BBOX .*/FIXED_BBOX 0 0 x 544/'
case_ wrong_height  "$name.mag:[0-9]+: cell height" 's/\(FIXED_BBOX 0 0 [0-9]*\) 544/\1 666/'
case_ off_label     "$name.mag:[0-9]+: pin label 'D' on locali is on no li1 shape" '/^flabel locali .* D$/s/flabel locali [-0-9]* [-0-9]* [-0-9]* [-0-9]*/flabel locali 5000 5000 5010 5010/'
case_ no_direction  "$name.mag:[0-9]+: port 'D' has no direction" '/^flabel .* D$/{n;s/ input//}'
case_ truncated     "$name.mag:[0-9]+: " '/<< labels >>/,$d'
[ $bad -eq 0 ] && echo "PASS lef_bad fira lef refuses 6 damaged cells with file:line:cause" || echo "FAIL lef_bad some damaged cell was not refused as expected"
exit $bad
