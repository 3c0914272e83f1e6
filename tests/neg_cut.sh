#!/bin/bash
# Opens: the only poly contact of a gate column deleted, then (separately) the longest inner met1
# wire deleted.  LVS must FAIL on both, and the extracted netlist of the cut cell must fail the
# simulation against the model (a vector mismatch, not a tool error).
source "$(dirname "$0")/neg_common.sh"
[ -f "$CDL" ] || { echo "$NAME: no CDL for $CELL"; exit 2; }
cp "$MAG" "$MAG.orig"
damage drop_pcon "$MAG"
for c in prep lvs; do run $c; done
expect_fail lvs
cp "$MAG.orig" "$MAG"
damage cut_met1 "$MAG"
for c in prep lvs extract_rc; do run $c; done
expect_fail lvs
python3 "$REPO/char/simcheck.py" --corner tt_025C_1v80 --workdir "$NEG/sim" --verdict "$NEG/sim.verdict" \
    --netlist "$FIRA_BUILD/{lib}/{cell}/fira_{lib}__{cell}.rc.spice" "$CELL" > "$NEG/sim.log" 2>&1
v=$(cat "$NEG/sim.verdict" 2>/dev/null)
if [[ $v == FAIL*" vector "[0-9]*" t="* ]]; then echo "ok   $NAME: simulation caught it: ${v:0:160}"
else echo "MISS $NAME: simulation did not catch it: ${v:-no verdict}"; bad=1; fi
exit $bad
