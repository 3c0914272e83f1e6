#!/usr/bin/env bash
# Negative test for char/simcheck.py: damaged copies must be caught.
#   A  lat_p_x1 model with its output inverted           (Verilog side)
#   B  clkgate_p_x1 model whose enable latch opens on the wrong clock phase (Verilog side)
#   C  lat_p_x1 netlist with the nets of inputs D and GATE swapped inside   (SPICE side)
# plus a control run of the same cells undamaged, which must pass (else a FAIL proves nothing).
# A damage counts as caught only by a vector mismatch ("vector N t=..."), not by a tool error.
# Exit 0 when every damage is caught and the control passes; non-zero otherwise.
# Usage: tests/neg_sim.sh [corner]   (default tt_025C_1v80). Work files: build/neg_sim/.
set -u
cd "$(dirname "$0")/.." || exit 2
corner=${1:-tt_025C_1v80}
out=build/neg_sim
rm -rf "$out"; mkdir -p "$out/models" "$out/netlists"
args=(--corner "$corner")
fail=0

sed 's/^\(\s*\)buf b_q (Q, q_pg);/\1not b_q (Q, q_pg);   \/\/ DAMAGED: output inverted/' \
    verilog/lat_p_x1.v > "$out/models/lat_p_x1.v"
sed "s/if (CLK === 1'b0) en <= en_d;/if (CLK === 1'b1) en <= en_d;   \/\/ DAMAGED: wrong phase/" \
    verilog/clkgate_p_x1.v > "$out/models/clkgate_p_x1.v"
# swap the nets D and GATE inside the circuit (the pin list keeps its names: pins connect by name)
sed '/^X/{s/ D / @D@ /g; s/ GATE / D /g; s/ @D@ / GATE /g}' \
    cells/hd272/lat_p_x1.cdl > "$out/netlists/lat_p_x1.cdl"
for f in models/lat_p_x1.v models/clkgate_p_x1.v; do
    grep -q DAMAGED "$out/$f" || { echo "neg_sim: damage was not applied to $f"; fail=1; }
done
cmp -s cells/hd272/lat_p_x1.cdl "$out/netlists/lat_p_x1.cdl" \
    && { echo "neg_sim: pin swap was not applied"; fail=1; }
[ $fail = 0 ] || exit 2

python3 char/simcheck.py "${args[@]}" --model "$out/models/{cell}.v" --workdir "$out/{corner}/model" \
    --verdict "$out/model.verdict" lat_p_x1 clkgate_p_x1 > "$out/model.log" 2>&1 &
python3 char/simcheck.py "${args[@]}" --netlist "$out/netlists/{cell}.cdl" --workdir "$out/{corner}/netlist" \
    --verdict "$out/netlist.verdict" lat_p_x1 > "$out/netlist.log" 2>&1 &
python3 char/simcheck.py "${args[@]}" --workdir "$out/{corner}/control" \
    --verdict "$out/control.verdict" lat_p_x1 clkgate_p_x1 > "$out/control.log" 2>&1 &
wait

expect() {  # verdict-file cell what
    local line
    line=$(grep -E "^(PASS|FAIL) [^ ]+ $2 " "$1" 2>/dev/null)
    if [ -z "$line" ]; then
        echo "NOT CHECKED  $3: no verdict for $2 in $1"; fail=1
    elif [ "$3" = control ]; then
        case $line in PASS*) echo "ok           control $2 passes";;
                      *) echo "CONTROL FAIL $line"; fail=1;; esac
    elif [[ $line == FAIL*" vector "[0-9]*" t="* ]]; then
        echo "caught       $3: ${line:0:160}"
    else
        echo "NOT CAUGHT   $3: $line"; fail=1
    fi
}
expect "$out/control.verdict" lat_p_x1 control
expect "$out/control.verdict" clkgate_p_x1 control
expect "$out/model.verdict" lat_p_x1 "A inverted output (model)"
expect "$out/model.verdict" clkgate_p_x1 "B enable latch on wrong phase (model)"
expect "$out/netlist.verdict" lat_p_x1 "C D/GATE swapped (netlist)"
[ $fail = 0 ] && echo "neg_sim: PASS (all damage caught)" || echo "neg_sim: FAIL"
exit $fail
