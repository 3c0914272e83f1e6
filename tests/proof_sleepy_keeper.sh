#!/bin/bash
# Sleepy-keeper proof (issue 3) on the Magic-extracted netlist with parasitics of lat_pk_x1:
#   tests/proof_sleepy_keeper.sh <corner>        e.g. tt_025C_1v80, ss_100C_1v60
# Holds Q=1 and Q=0 through 1.2 us of SLEEP=1 with D toggling while GATE is closed, Q correct after wake;
# with GATE open (awake) Q follows D, with GATE closed Q never follows D; the levels Q reaches in sleep
# are checked against the stated swing in char/leakage/lat_pk_x1.swing.  See char/leakage/sleepy_keeper.py.
# Builds the extracted netlist first (signoff prep + extract_rc) when it is missing.
# Prints one verdict line; exits 0 on PASS, non-zero on FAIL.
set -u
REPO=$(cd "$(dirname "$0")/.." && pwd)
CORNER=${1:?usage: $0 <corner>}
LIB=hd272
CELL=lat_pk_x1
B=${FIRA_BUILD:-$REPO/build}
RC=$B/$LIB/$CELL/fira_${LIB}__${CELL}.rc.spice
if [ ! -s "$RC" ]; then
    "$REPO/signoff/prep.sh" $LIB $CELL >/dev/null && "$REPO/signoff/extract_rc.sh" $LIB $CELL >/dev/null
fi
exec python3 "$REPO/char/leakage/sleepy_keeper.py" --corner "$CORNER" --netlist "$RC" 2>"$REPO/build/proof_sleepy_keeper_$CORNER.log"
