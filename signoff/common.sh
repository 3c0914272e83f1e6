# Sourced by every signoff/<check>.sh.  Usage of a check script:  <check>.sh LIB CELL
# Environment overrides (all optional):
#   FIRA_CELLS  folder holding <lib>/<cell>.mag and .cdl   (default: <repo>/cells)
#   FIRA_BUILD  output root, results in <root>/<lib>/<cell>/ (default: <repo>/build)
#   FIRA_KIT    kit library used for taps and neighbours    (default: sky130_fd_sc_hd)
# Every check writes <check>.log and a one-line <check>.verdict, and exits 0 once the verdict
# is written (a FAIL is a result, not a crash).  signoff/summary.sh decides the overall status.
set -u
SIGNOFF=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
REPO=$(dirname "$SIGNOFF")
LIB=${1:?usage: $0 LIB CELL}
CELL=${2:?usage: $0 LIB CELL}
CHECK=$(basename "$0" .sh)
FIRA_CELLS=$(realpath -m "${FIRA_CELLS:-$REPO/cells}")
FIRA_BUILD=$(realpath -m "${FIRA_BUILD:-$REPO/build}")
FIRA_KIT=${FIRA_KIT:-sky130_fd_sc_hd}
: "${PDK_ROOT:?PDK_ROOT not set}"
TOP=fira_${LIB}__${CELL}
SRC_MAG=$FIRA_CELLS/$LIB/$CELL.mag
SRC_CDL=$FIRA_CELLS/$LIB/$CELL.cdl
OUT=$FIRA_BUILD/$LIB/$CELL
LOG=$OUT/$CHECK.log
VERDICT=$OUT/$CHECK.verdict
MAGICRC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
KITMAG=$PDK_ROOT/sky130A/libs.ref/$FIRA_KIT/mag
PYTHON_EXE=${PYTHON_EXE:-python3}
mkdir -p "$OUT"
rm -f "$VERDICT"
: > "$LOG"
T0=$(date +%s.%N)
export FIRA_LIB=$LIB FIRA_CELL=$CELL FIRA_TOP=$TOP FIRA_OUT=$OUT FIRA_KIT FIRA_KITMAG=$KITMAG

elapsed() { awk -v a="$T0" -v b="$(date +%s.%N)" 'BEGIN{printf "%.1fs", b-a}'; }

# verdict PASS|FAIL "detail..." : write the one-line verdict, echo it, exit 0
verdict() {
    local line="$1 $CHECK $CELL $2 $(elapsed)"
    echo "$line" > "$VERDICT"
    echo "VERDICT: $line" >> "$LOG"
    echo "$line"
    exit 0
}

# need_prep: a check that uses prep's outputs gives FAIL at once when prep did not pass
need_prep() {
    if ! grep -q '^PASS' "$OUT/prep.verdict" 2>/dev/null; then
        verdict FAIL "prep did not pass (see $OUT/prep.verdict)"
    fi
}

# run_magic SCRIPT.tcl [DIR]: batch Magic in DIR (default $OUT), output appended to $LOG.  Magic's exit status is
# not trusted; callers read markers the script prints (lines starting with "FIRA ").
run_magic() {
    (cd "${2:-$OUT}" && magic -dnull -noconsole -rcfile "$MAGICRC" "$1" </dev/null) >> "$LOG" 2>&1
}

# subckt_pins FILE NAME: the pin names of .subckt NAME in a SPICE/CDL file, sorted, one line
subckt_pins() {
    awk -v n="$2" '
        /^\+/ { if (on) { sub(/^\+/, ""); line = line " " $0 }; next }
        { if (on) { print line; exit } }
        tolower($1) == ".subckt" && $2 == n { on = 1; line = $0 }
        END { if (on && line != "") print line }' "$1" |
    head -1 | tr -s ' \t' '\n' | tail -n +3 | grep -v '=' | sort | tr '\n' ' ' | sed 's/ $//'
}
