#!/bin/bash
# Two signal pin labels swapped in the layout, then (separately) one W changed in the CDL:
# LVS must FAIL both times although netgen still prints "Circuits match uniquely." for the W case.
source "$(dirname "$0")/neg_common.sh"
[ -f "$CDL" ] || { echo "$NAME: no CDL for $CELL"; exit 2; }
cp "$MAG" "$MAG.orig"
damage swap_labels "$MAG"
for c in prep lvs; do run $c; done
expect_fail lvs 'pin'
mv "$MAG.orig" "$MAG"
damage cdl_width "$CDL"
for c in prep lvs; do run $c; done
expect_fail lvs 'property'
exit $bad
