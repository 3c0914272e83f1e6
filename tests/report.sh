#!/usr/bin/env bash
# Print every verdict line of the given files and the closing count; fail on any FAIL or missing line.
pass=0; fail=0
for f in "$@"; do
  if [ ! -s "$f" ]; then echo "FAIL missing verdict $f"; fail=$((fail+1)); continue; fi
  while IFS= read -r line; do
    echo "$line"
    case "$line" in PASS*) pass=$((pass+1));; *) fail=$((fail+1));; esac
  done < "$f"
done
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
