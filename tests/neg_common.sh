# Sourced by tests/neg_*.sh.  Usage of a test:  tests/neg_X.sh LIB CELL
# Takes the built cell build/LIB/CELL/fira_LIB__CELL.mag (run signoff prep first) and the CDL
# from $FIRA_CELLS/LIB/CELL.cdl, copies them to build/_neg/<test>/cells/LIB/, damages the copy,
# runs the sign-off checks there (outputs in build/_neg/<test>/build/LIB/CELL/) and exits
# non-zero when a check does NOT catch the damage.
set -u
TESTS=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
REPO=$(dirname "$TESTS")
LIB=${1:?usage: $0 LIB CELL}
CELL=${2:?usage: $0 LIB CELL}
NAME=$(basename "$0" .sh)
SRC_CELLS=$(realpath -m "${FIRA_CELLS:-$REPO/cells}")
BUILT=$(realpath -m "${FIRA_BUILD:-$REPO/build}")/$LIB/$CELL/fira_${LIB}__${CELL}.mag
[ -f "$BUILT" ] || { echo "$NAME: no built cell $BUILT (run prep first)"; exit 2; }
NEG=$REPO/build/_neg/$NAME
rm -rf "$NEG"; mkdir -p "$NEG/cells/$LIB"
export FIRA_CELLS=$NEG/cells FIRA_BUILD=$NEG/build
MAG=$FIRA_CELLS/$LIB/$CELL.mag
CDL=$FIRA_CELLS/$LIB/$CELL.cdl
cp "$BUILT" "$MAG"
[ -f "$SRC_CELLS/$LIB/$CELL.cdl" ] && cp "$SRC_CELLS/$LIB/$CELL.cdl" "$CDL"
bad=0

damage() { python3 "$TESTS/damage.py" "$1" "$2" "$2.tmp" && mv "$2.tmp" "$2"; }

# run CHECK: run signoff/CHECK.sh on the damaged copy, print its verdict
run() { "$REPO/signoff/$1.sh" "$LIB" "$CELL" >/dev/null; cat "$FIRA_BUILD/$LIB/$CELL/$1.verdict"; }

# expect_fail CHECK [REGEX]: the verdict must be FAIL (and match REGEX when given)
expect_fail() {
    local v; v=$(cat "$FIRA_BUILD/$LIB/$CELL/$1.verdict" 2>/dev/null)
    if [[ $v == FAIL* ]] && { [ -z "${2:-}" ] || grep -qE "$2" <<<"$v"; }; then
        echo "ok   $NAME: $1 caught it"
    else
        echo "MISS $NAME: $1 did not catch it: ${v:-no verdict}"; bad=1
    fi
}
