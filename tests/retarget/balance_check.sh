#!/usr/bin/env bash
# Clock outputs balanced (make check: build/hs333/balance.verdict): for every hs333 clock gate, the
# extracted cell's CLK->GCLK rise and fall at tt (input slew 0.1 ns, load 0.005 pF x drive, the point
# fira retarget --balance works at) agree within 10 %; target 5 %. One line per cell, then the verdict.
#   tests/retarget/balance_check.sh DIR CELL...      (DIR: build/hs333, extracted netlists in DIR/<cell>/rc)
set -u
DIR=${1:?usage: $0 DIR CELL...}; shift
W=$DIR/_balance; mkdir -p $W
bad=""; n=0
for c in "$@"; do
  d=$(echo "$c" | sed -n 's/.*_x\([0-9]*\)$/\1/p'); load=$(awk -v d=${d:-1} 'BEGIN{print 0.005 * d}')
  if ! build/bin/fira char --cell $c --lib hs333 --netlist $DIR/$c/rc/fira_hs333__$c.rc.spice --spot 0.1,$load \
       -o $W/$c.char > $W/$c.log 2>&1; then bad="$bad $c:no-measurement"; echo "ERROR $c $(grep -m1 'fira char:' $W/$c.log)"; continue; fi
  r=$(awk '$1=="table" && $2=="cell_rise" {print $NF}' $W/$c.char); f=$(awk '$1=="table" && $2=="cell_fall" {print $NF}' $W/$c.char)
  e=$(awk -v r=$r -v f=$f 'BEGIN{x = r / f - 1; if (x < 0) x = -x; printf "%.1f", 100 * x}')
  n=$((n + 1))
  echo "$c rise $r ns fall $f ns at 0.1 ns, $load pF: |rise/fall - 1| = $e %"
  awk -v e=$e 'BEGIN{exit !(e > 10)}' && bad="$bad $c:$e%"
done
if [ -z "$bad" ]; then echo "PASS balance hs333 $n clock gates: CLK->GCLK rise and fall within 10 % at tt"
else echo "FAIL balance hs333:$bad"; exit 1; fi
