# char/: functional check of cell netlists against the Verilog models

`simcheck.py` applies the vectors of `vectors.tbl` to a cell's SPICE netlist in ngspice and to its Verilog
model (`verilog/<cell>.v`) in Icarus, and compares the outputs vector by vector. Python 3 standard library only.

    # hand CDL, both release corners (about 10 s each; they may run side by side)
    python3 char/simcheck.py --corner tt_025C_1v80 --verdict build/sim/tt.verdict
    python3 char/simcheck.py --corner ss_100C_1v60 --verdict build/sim/ss.verdict
    # Magic-extracted netlist with parasitics, some cells
    python3 char/simcheck.py --corner ss_100C_1v60 --verdict build/sim/rc_ss.verdict \
        --netlist 'build/{lib}/{cell}/fira_{lib}__{cell}.rc.spice' lat_p_x1 clkgate_p_x1
    # negative test: damaged copies must be caught (exit 0 = caught)
    tests/neg_sim.sh

- Cells default to every cell of the table that has a netlist. Pins are connected by name (an extraction may
  order them differently; an extra VSUBS/SUB port goes to ground).
- Verdict file: one `PASS sim_tt <cell> ...` or `FAIL sim_tt <cell> vector N t=...ns <pin>: spice=.. model=..` line
  per cell (`sim_ss` at ss_100C_1v60). Exit 0 all pass, 1 a failure, 2 bad arguments or table.
- Models: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, path written into the generated deck.
  All cells of one run share one ngspice session (models read once); `--sessions N` splits them over N
  parallel sessions, `--sessions 0` one per cell.
- Stimulus: 2 ns per vector, 80 ps input ramps, 5 fF on each output, sampled 0.1 ns before the next vector.
  Each vector changes exactly one input (enforced), so data never moves near a latch closing edge. Besides the
  level, the number of output transitions in each step must agree (catches clock-output glitches).
- `--model FILE` checks another model (e.g. `build/verilog/hd272/fira_hd272__{cell}.v` from `verilog/mklib.py`);
  `--power-pins` compiles it with `USE_POWER_PINS`; `--family` runs a cell under another family's vectors.
- Work files: `build/sim/<lib>/<corner>/<cell>/` (tb.v, vvp.log, wave.dat, report.txt with every vector) and
  `.../_sessions/` (deck.sp, ngspice.log).
