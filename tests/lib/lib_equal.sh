#!/usr/bin/env bash
# Committed Liberty against regenerated: tests/lib/lib_equal.sh COMMITTED.lib REGENERATED.lib
# One verdict line: PASS, or FAIL naming the cell and the first differing line.
set -u
A=${1:?usage: $0 COMMITTED REGENERATED}; B=${2:?}
name=$(basename "$A" .lib)
if [ ! -f "$A" ]; then echo "FAIL lib_equal $name: no committed $A (make lib)"; exit 1; fi
if [ ! -f "$B" ]; then echo "FAIL lib_equal $name: no regenerated $B"; exit 1; fi
if cmp -s "$A" "$B"; then echo "PASS lib_equal $name committed equals regenerated ($(grep -c '^  cell (' "$A") cells)"; exit 0; fi
n=$(awk 'NR==FNR { a[FNR] = $0; next } !(FNR in a) || a[FNR] != $0 { print FNR; f = 1; exit } END { if (!f) print FNR + 1 }' "$A" "$B")
cell=$(head -n "$n" "$A" | grep -o '^  cell ("[^"]*")' | tail -n 1 | sed 's/.*("\(.*\)")/\1/')
echo "FAIL lib_equal $name: cell ${cell:-none} line $n: committed '$(sed -n "${n}p" "$A" | cut -c1-80)' regenerated '$(sed -n "${n}p" "$B" | cut -c1-80)'"
exit 1
