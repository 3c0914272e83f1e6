#!/bin/bash
# fira retarget end to end on one cell (default lat_p_x1): two runs give byte-identical .mag files;
# the cell passes Magic full DRC (lone and in an abutment array, tap rules apart), the kit KLayout
# deck and netgen LVS against cells/hs333/<cell>.cdl (check_cell.sh); damaged copies fail them; bad
# input leaves nothing behind.
# usage: test_retarget_cell.sh FIRA [CELL] [SOLVER]     (run from the repository root)
set -u
FIRA=${1:?usage: $0 FIRA [CELL] [SOLVER]}
CELL=${2:-lat_p_x1}
SOLVER=${3:-cpsat}
HERE=$(cd "$(dirname "$0")" && pwd)
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
fail=0
check() {  # name command...
  if eval "$2"; then echo "ok   $1"; else echo "FAIL $1"; fail=1; fi
}
check retarget "$FIRA retarget --cell $CELL --solver $SOLVER -o $tmp/a > $tmp/a.out 2>&1"
check deterministic "$FIRA retarget --cell $CELL --solver $SOLVER -o $tmp/b --no-gds > /dev/null 2>&1 && cmp -s $tmp/a/$CELL.mag $tmp/b/$CELL.mag"
check signoff "$HERE/check_cell.sh $tmp/a $CELL > $tmp/check.out 2>&1"
cat "$tmp/check.out"
# a damaged copy must be caught: two input pin labels swapped (LVS), a copy of one li1 strip 0.08 um
# beside it (li.3 is 0.17: DRC)
mkdir -p "$tmp/bad"
sed -e 's/ D$/ TMPSWAP/' -e 's/ GATE$/ D/' -e 's/ TMPSWAP$/ GATE/' "$tmp/a/$CELL.mag" > "$tmp/bad/$CELL.mag"
check lvs_catches_pin_swap "! $HERE/check_cell.sh $tmp/bad $CELL > /dev/null 2>&1 && grep -q '^FAIL' $tmp/bad/$CELL/lvs.verdict"
awk '/^<< locali >>/{on=1; print; next} /^<< /{on=0}
     {print} on && !done && $1=="rect" && $4-$2==34 {print "rect", $2+50, $3, $4+50, $5; done=1}' \
    "$tmp/a/$CELL.mag" > "$tmp/bad/$CELL.mag"
check drc_catches_li_notch "! $HERE/check_cell.sh $tmp/bad $CELL > /dev/null 2>&1 && grep -q '^FAIL' $tmp/bad/$CELL/drc_magic.verdict"
check unknown_cell "! $FIRA retarget --cell no_such_cell -o $tmp/c > /dev/null 2> $tmp/c.err && grep -q no_such_cell $tmp/c.err && [ -z \"\$(ls -A $tmp/c)\" ]"
check balance_usage "$FIRA retarget --cell $CELL --balance fall-rise -o $tmp/d 2> $tmp/d.err; [ \$? -eq 2 ] && grep -q 'takes rise-fall' $tmp/d.err"
# a cell with no clock output is built as without --balance (its balance column is '-')
check balance_not_clock "$FIRA retarget --cell $CELL --balance rise-fall -o $tmp/f > $tmp/f.out 2> $tmp/f.err && grep -qE '^$CELL .* -\$' $tmp/f.out && [ ! -e $tmp/f/$CELL.balance ]"
check needs_cell "$FIRA retarget -o $tmp/e 2> /dev/null; [ \$? -eq 2 ]"
exit $fail
