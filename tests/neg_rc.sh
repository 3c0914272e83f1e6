#!/bin/bash
# The labels of one signal pin deleted: the R/C netlist loses that pin, extract_rc must FAIL.
source "$(dirname "$0")/neg_common.sh"
[ -f "$CDL" ] || { echo "$NAME: no CDL for $CELL"; exit 2; }
damage drop_label "$MAG"
for c in prep extract_rc; do run $c; done
expect_fail extract_rc 'pins'
exit $bad
