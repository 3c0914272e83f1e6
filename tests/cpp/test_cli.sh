#!/usr/bin/env bash
# The fira executable: --version, help, exit status 2 for usage errors, mag-roundtrip.
fira=$1; fail=0; tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT
check() { if eval "$2"; then echo "ok   $1"; else echo "FAIL $1"; fail=1; fi; }
check version '"$fira" --version | grep -q "^fira [0-9]"'
check help '"$fira" help | grep -q "mag-roundtrip"'
check balance_usage '"$fira" retarget --all --balance fall-rise 2>"$tmp/e"; [ $? -eq 2 ] && grep -q "takes rise-fall" "$tmp/e"'
check report_usage '"$fira" report --cell lat_p_x1 2>"$tmp/e"; [ $? -eq 2 ] && grep -q "usage: fira report" "$tmp/e"'
check char_usage '"$fira" char 2>"$tmp/e"; [ $? -eq 2 ] && grep -q "usage: fira char" "$tmp/e"'
check import_usage '"$fira" import 2>"$tmp/e"; [ $? -eq 2 ] && grep -q "usage: fira import" "$tmp/e"'
check import_cell '"$fira" import "$(ls cells/hd272/*.mag | head -1)" --rules rules/hd272.tbl -o "$tmp/c.sym" >"$tmp/o" && [ -s "$tmp/c.sym" ] && grep -q "^fira import: wrote $tmp/c.sym" "$tmp/o" && grep -qE "^[a-z0-9_]+: [0-9]+ devices \([0-9]+ fingers\), [0-9]+ nets, [0-9]+ pins$" "$tmp/o"'
check fuzz_regressions '(for f in tests/cases/fuzz/*.mag; do "$fira" mag-roundtrip "$f" "$tmp/f.mag" >/dev/null || exit 1; done)'
check unknown_cmd '"$fira" frobnicate 2>/dev/null; [ $? -eq 2 ]'
check no_args '"$fira" 2>/dev/null; [ $? -eq 2 ]'
cell=$(ls cells/hd272/*.mag | head -1)
check roundtrip '"$fira" mag-roundtrip "$cell" "$tmp/out.mag" >/dev/null && cmp -s "$cell" "$tmp/out.mag"'
printf 'magic\ntech sky130A\n<< metal1 >>\nrect 0 0 1\n<< end >>\n' > "$tmp/bad.mag"
check bad_mag '"$fira" mag-roundtrip "$tmp/bad.mag" "$tmp/o2.mag" 2>"$tmp/e"; [ $? -eq 1 ] && grep -q "bad.mag:4:" "$tmp/e" && [ ! -e "$tmp/o2.mag" ]'
check missing '"$fira" mag-roundtrip "$tmp/none.mag" "$tmp/o3.mag" 2>"$tmp/e"; [ $? -eq 1 ] && grep -q "none.mag: cannot open" "$tmp/e"'
exit $fail
