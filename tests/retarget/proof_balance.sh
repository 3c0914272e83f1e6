#!/usr/bin/env bash
# Proof (make check: build/hs333/proof_balance.verdict): a retarget of a clock gate whose GCLK pull-up is
# shrunk by one finger must fail the balance check (fira retarget --balance-check: extract, simulate,
# fail when |rise/fall - 1| > 10 %); the same retarget without the damage must pass it. Nothing of the
# failing run may be left in its output folder.
set -u
CELL=${1:-clkgate_p_x4}
W=build/hs333/_proof_balance; rm -rf $W; mkdir -p $W/good $W/shrunk
ok=1
if build/bin/fira retarget --cell $CELL --balance-check -o $W/good > $W/good.log 2>&1; then
  echo "control: $CELL as accepted passes the balance check: $(grep -h result $W/good/$CELL.balance)"
else echo "MISS control: $CELL as accepted fails the balance check: $(grep -m1 'fira retarget:' $W/good.log)"; ok=0; fi
if build/bin/fira retarget --cell $CELL --shrink-pullup 1 --balance-check -o $W/shrunk > $W/shrunk.log 2>&1; then
  echo "MISS $CELL with its GCLK pull-up one finger short passes the balance check"; ok=0
elif ! grep -q 'is not within 10 %' $W/shrunk.log; then
  echo "MISS $CELL shrunk failed for another reason: $(grep -m1 'fira retarget:' $W/shrunk.log)"; ok=0
elif ls $W/shrunk/$CELL.mag $W/shrunk/$CELL.gds > /dev/null 2>&1; then
  echo "MISS the failing run left its layout in $W/shrunk"; ok=0
else echo "caught: $(grep -m1 'fira retarget:' $W/shrunk.log | cut -c1-200)"; fi
if [ $ok = 1 ]; then echo "PASS proof_balance $CELL: one finger off the GCLK pull-up fails the balance check, the accepted cell passes"
else echo "FAIL proof_balance $CELL"; exit 1; fi
