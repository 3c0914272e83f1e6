#!/bin/bash
# prep must FAIL, naming the file, for a missing .mag, a truncated .mag and a .mag with an unknown
# layer; and every later check must FAIL when prep did not pass.
source "$(dirname "$0")/neg_common.sh"
rm "$MAG"
run prep; expect_fail prep "missing layout .*$CELL\.mag"
head -c 2000 "$BUILT" > "$MAG"
run prep; expect_fail prep "rejects .*$CELL\.mag"
sed '0,/^<< metal1 >>/s//<< metalx >>/' "$BUILT" > "$MAG"
run prep; expect_fail prep "rejects .*$CELL\.mag"
for c in drc_magic drc_klayout lvs extract_rc; do run $c; expect_fail $c 'prep did not pass'; done
exit $bad
