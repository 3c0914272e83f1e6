#!/usr/bin/env bash
# Read cell LEFs back with OpenROAD (after the kit's tech LEF) and compare every pin and obstruction
# with the cell's layout (tests/lef/compare_lef.py, KLayout).
#   tests/lef/readback.sh LIB LEFDIR WORKDIR CELL...
# Reads LEFDIR/<cell>.lef; layouts from build/LIB/<cell>/. Fails on any OpenROAD "[WARNING ODB-" or
# "[ERROR" line, and on any pin that differs from the layout. Logs in WORKDIR. Last line PASS/FAIL.
set -u
LIB=${1:?usage: $0 LIB LEFDIR WORKDIR CELL...}; LEFDIR=${2:?}; WORK=${3:?}; shift 3
TESTS=$(cd "$(dirname "$0")" && pwd)
TECH=${LEF_TECH:-$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef}
PY=${PYTHON_EXE:-python3}
mkdir -p "$WORK"
files=""
for c in "$@"; do
  [ -s "$LEFDIR/$c.lef" ] || { echo "FAIL lef_readback $LIB $c: no LEF $LEFDIR/$c.lef"; exit 1; }
  files="$files $LEFDIR/$c.lef"
done
LEF_TECH=$TECH LEF_FILES="$files" LEF_DUMP=$WORK/dump.txt \
  openroad -exit -no_init "$TESTS/dump_lef.tcl" > "$WORK/openroad.log" 2>&1
rc=$?
if [ $rc -ne 0 ] || grep -qE '\[WARNING ODB-|\[ERROR' "$WORK/openroad.log"; then
  echo "FAIL lef_readback $LIB OpenROAD: $(grep -m1 -E '\[WARNING ODB-|\[ERROR' "$WORK/openroad.log" | cut -c1-160) (exit $rc, see $WORK/openroad.log)"
  exit 1
fi
"$PY" "$TESTS/compare_lef.py" "$WORK/dump.txt" "$LIB" "$@" > "$WORK/compare.log" 2>&1
rc=$?
cat "$WORK/compare.log"
if [ $rc -eq 0 ]; then
  echo "PASS lef_readback $LIB $# cells read by OpenROAD without warnings, every pin and OBS equals the layout"
else
  echo "FAIL lef_readback $LIB $(grep -m1 -E '^FAIL|Error|Traceback' "$WORK/compare.log" | cut -c1-160) (see $WORK/compare.log)"
  exit 1
fi
