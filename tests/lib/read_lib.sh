#!/usr/bin/env bash
# OpenSTA and yosys read a Liberty: tests/lib/read_lib.sh FILE.lib WORKDIR
# PASS when OpenSTA reads it with no warning or error and finds every cell, and yosys reads it with no
# warning or error. Exit codes lie: the logs are read.
set -u
L=${1:?usage: $0 FILE.lib WORKDIR}; W=${2:?}
mkdir -p "$W"
n=$(grep -c '^  cell (' "$L")
cat > "$W/read.tcl" <<TCL
read_liberty $L
puts "FIRA_CELLS [llength [get_lib_cells */*]]"
TCL
sta -no_init -no_splash -exit "$W/read.tcl" > "$W/sta.log" 2>&1
got=$(grep -o 'FIRA_CELLS [0-9]*' "$W/sta.log" | awk '{print $2}')
if grep -qiE 'warning|error' "$W/sta.log"; then echo "FAIL read_lib $(basename "$L"): OpenSTA: $(grep -m1 -iE 'warning|error' "$W/sta.log" | cut -c1-160)"; exit 1; fi
if [ "${got:-0}" != "$n" ]; then echo "FAIL read_lib $(basename "$L"): OpenSTA found ${got:-no} cells of $n"; exit 1; fi
yosys -q -l "$W/yosys.log" -p "read_liberty -lib $L" > /dev/null 2>&1; rc=$?
if [ $rc -ne 0 ] || grep -qiE 'warning|error' "$W/yosys.log"; then
  echo "FAIL read_lib $(basename "$L"): yosys (exit $rc): $(grep -m1 -iE 'warning|error' "$W/yosys.log" | cut -c1-160)"; exit 1; fi
echo "PASS read_lib $(basename "$L"): OpenSTA reads $n cells with no warning, yosys reads it with no warning"
