#!/usr/bin/env bash
# Negative test of tests/rules/check_trace.py: damaged copies of rules/hd272.tbl in build/_neg/rules/,
# each of which the checker must reject (exit 1) with a message naming the file, the line and the rule.
#   1. a value changed by 0.005 um                       (poly.2 0.21 -> 0.215)
#   2. a statement text altered                          (licon.8a: "directional" -> "absence_illegal")
#   3. a rule used in C++ code but removed from the table (poly.2 used as t.um("poly.2") in a src/ copy)
#   4. a rule named in a draw.py comment but removed      (licon.8a, named by cells/hd272/draw.py)
#   5. a statement that occurs twice in its place         (hvntm.2 cifspacing, twice in the drc section)
#   6. a rule name that is not in its statement's message  (licon.8 key on the licon.8a statement)
# The undamaged tables must pass first.  Last line: "PASS neg_trace ..." or "FAIL neg_trace ...";
# exit status 0 only when every damage was caught.
set -u
HERE=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
REPO=$(dirname "$(dirname "$HERE")")
CHECK="python3 $HERE/check_trace.py"
NEG=$REPO/build/_neg/rules
rm -rf "$NEG"; mkdir -p "$NEG"
bad=0; n=0

# expect CASE TABLE ROOT REGEX: the checker must fail on TABLE (repo root ROOT) and print a line matching REGEX
expect() {
    local name=$1 table=$2 root=$3 re=$4 out rc
    n=$((n + 1))
    out=$($CHECK --root "$root" "$table" 2>&1); rc=$?
    echo "$out" > "$NEG/$name.log"
    if [ "$rc" -eq 1 ] && grep -qE "$re" <<<"$out"; then
        echo "ok   neg_trace $name: $(grep -E "$re" <<<"$out" | head -1)"
    else
        echo "MISS neg_trace $name: exit $rc, no line matching /$re/ (see $NEG/$name.log)"; bad=1
    fi
}

# edit SRC DST PYTHON-EXPR-ON-s : copy with a damage applied to the whole text s; the damage must change it
edit() {
    python3 - "$1" "$2" "$3" <<'EOF'
import sys
src, dst, expr = sys.argv[1:]
s = open(src).read()
t = eval(expr, {"s": s, "re": __import__("re")})
if t == s:
    sys.exit(f"damage {expr!r} changed nothing")
open(dst, "w").write(t)
EOF
}
lineof() { grep -n -E "$2" "$1" | head -1 | cut -d: -f1; }

TBL=$REPO/rules/hd272.tbl
if ! $CHECK --root "$REPO" "$TBL" "$REPO/rules/hs333.tbl" > "$NEG/clean.log" 2>&1; then
    echo "FAIL neg_trace the undamaged tables do not pass (see $NEG/clean.log)"; exit 1
fi

# 1. value changed by 0.005 um
edit "$TBL" "$NEG/value.tbl" 're.sub(r"(?m)^(poly\.2 +)0\.21 ", r"\g<1>0.215", s)' || bad=1
L=$(lineof "$NEG/value.tbl" '^poly\.2 ')
expect value "$NEG/value.tbl" "$REPO" "value.tbl:$L: poly\.2: value 0\.215 um differs"

# 2. statement text altered
edit "$TBL" "$NEG/statement.tbl" \
    're.sub(r"(?m)^(licon\.8a .*) directional ", r"\1 absence_illegal ", s)' || bad=1
L=$(lineof "$NEG/statement.tbl" '^licon\.8a ')
expect statement "$NEG/statement.tbl" "$REPO" "statement.tbl:$L: licon\.8a: statement not found"

# 3. rule used in C++ code, removed from the table
mkdir -p "$NEG/root/src/demo"
printf '#include "rules/rules.h"\ndouble gap(const fira::rules::Table& t) { return t.um("poly.2"); }\n' \
    > "$NEG/root/src/demo/demo.cpp"
edit "$TBL" "$NEG/code.tbl" 're.sub(r"(?m)^poly\.2 .*\n", "", s)' || bad=1
expect code "$NEG/code.tbl" "$NEG/root" "src/demo/demo\.cpp:2: poly\.2: rule used in code is not in .*code\.tbl"

# 4. rule named in cells/hd272/draw.py comments, removed from the table
edit "$TBL" "$NEG/draw.tbl" 're.sub(r"(?m)^licon\.8a .*\n", "", s)' || bad=1
expect draw "$NEG/draw.tbl" "$REPO" "cells/hd272/draw\.py:[0-9]+: licon\.8a: rule named in a comment is not in"

# 5. a statement that occurs twice where the line says it is
cp "$TBL" "$NEG/twice.tbl"
echo 'hvntm.2 0.7 um drc cifspacing hvntm_generate hvntm_generate 700 touching_ok "HVNTM spacing < %d (hvntm.2)"' \
    >> "$NEG/twice.tbl"
L=$(lineof "$NEG/twice.tbl" '^hvntm\.2 ')
expect twice "$NEG/twice.tbl" "$REPO" "twice.tbl:$L: hvntm\.2: statement found 2 times"

# 6. a key whose rule name the statement's message does not give
edit "$TBL" "$NEG/name.tbl" 're.sub(r"(?m)^licon\.8a( +0\.08 )", r"licon.8@wrong\1", s)' || bad=1
L=$(lineof "$NEG/name.tbl" '^licon\.8@wrong ')
expect name "$NEG/name.tbl" "$REPO" "name.tbl:$L: licon\.8@wrong: rule name 'licon\.8' is not in the message"

if [ "$bad" -eq 0 ]; then
    echo "PASS neg_trace check_trace.py caught all $n damaged tables"
else
    echo "FAIL neg_trace check_trace.py missed a damage (see above)"
fi
exit "$bad"
