#!/bin/bash
# summary LIB CELL... : one line per cell and check from build/LIB/CELL/<check>.verdict, then
# totals.  Exit 0 only when every expected verdict exists and says PASS.
# CHECKS (env) lists the checks expected (default: all five).
set -u
REPO=$(cd "$(dirname "$0")/.." && pwd)
FIRA_BUILD=$(realpath -m "${FIRA_BUILD:-$REPO/build}")
CHECKS=${CHECKS:-prep drc_magic drc_klayout lvs extract_rc}
LIB=${1:?usage: $0 LIB CELL...}; shift
pass=0; fail=0; missing=0
for cell in "$@"; do
    for c in $CHECKS; do
        v=$FIRA_BUILD/$LIB/$cell/$c.verdict
        if [ -s "$v" ]; then
            line=$(head -1 "$v"); echo "$line"
            case $line in PASS*) pass=$((pass+1));; *) fail=$((fail+1));; esac
        else
            echo "MISSING $c $cell (no $v)"; missing=$((missing+1))
        fi
    done
done
echo "SUMMARY $LIB: $pass PASS, $fail FAIL, $missing MISSING ($# cells x $(echo $CHECKS | wc -w) checks)"
[ $fail -eq 0 ] && [ $missing -eq 0 ]
