#!/usr/bin/env bash
# fira import on bad input (tests/cases/bad/cases.txt): exit status 1, the expected "file:line: cause"
# on stderr, and no output file (nor a temporary one) left behind. Then the good case writes its file,
# so that an importer that refuses everything fails here too.
fira=$1; fail=0; tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT
n=0
while IFS='|' read -r name mag rules want; do
  name=$(echo $name); mag=$(echo $mag); rules=$(echo $rules); want=$(echo "$want" | sed 's/^ *//; s/ *$//')
  [[ -z $name || $name == \#* ]] && continue
  n=$((n + 1)); out=$tmp/out_$name
  mkdir -p "$out"
  "$fira" import "$mag" --rules "$rules" -o "$out/$name.sym" --spice "$out/$name.spice" >"$tmp/o" 2>"$tmp/e"; rc=$?
  why=""
  [ $rc -eq 1 ] || why="exit status $rc, expected 1"
  grep -qE -- "$want" "$tmp/e" || why="$why; stderr lacks /$want/: $(head -c 300 "$tmp/e")"
  [ -z "$(ls -A "$out")" ] || why="$why; left behind: $(ls "$out")"
  [ -s "$tmp/o" ] && why="$why; wrote to stdout: $(head -c 200 "$tmp/o")"
  if [ -z "$why" ]; then echo "ok   $name: $(head -c 200 "$tmp/e")"; else echo "FAIL $name: $why"; fail=1; fi
done < tests/cases/bad/cases.txt
[ $n -ge 10 ] || { echo "FAIL only $n cases read"; fail=1; }
# the good case writes exactly the two files and prints where and one summary line
"$fira" import tests/cases/case_inv.mag --rules rules/hd272.tbl -o "$tmp/good/c.sym" --spice "$tmp/good/c.spice" >"$tmp/o" 2>"$tmp/e"
if [ $? -eq 0 ] && [ "$(ls "$tmp/good" | tr '\n' ' ')" = "c.spice c.sym " ] && [ "$(wc -l <"$tmp/o")" -eq 2 ] &&
   grep -qx 'case_inv: 2 devices (2 fingers), 6 nets, 6 pins' "$tmp/o"; then echo "ok   good case"
else echo "FAIL good case: $(cat "$tmp/o" "$tmp/e")"; fail=1; fi
exit $fail
