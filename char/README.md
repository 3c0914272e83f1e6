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

## Characterization and Liberty (`fira char`, `fira liberty`, `fira report --ivc`; C++ in `src/char/`, `src/spice/`)

    make lib -j$(nproc)      # every cell of both libraries at tt_025C_1v80 and ss_100C_1v60 -> lib/<lib>/*.lib
    build/bin/fira char --cell lat_p_x1 --lib hs333 --corner tt        # one cell -> build/char/hs333/tt_025C_1v80/lat_p_x1.char
    build/bin/fira liberty --lib hs333 --corner tt_025C_1v80 -o OUT.lib build/char/hs333/tt_025C_1v80/*.char
    build/bin/fira report --cell lat_pk_x1 --ivc [--lib hs333|hd272] [--corner tt|ss]
    python3 bench/char_times.py build/char   # time per cell and corner, and where it went
    make compare datasheets                   # kit cells through the same benches; reports/compare.md, datasheets/

- One ngspice session per cell and corner through libngspice: the models are read once (about 5 s), every
  point is an `alter` of the input sources and load and a `tran`; old plots are destroyed as it goes.
- Netlist: the Magic-extracted netlist with R and C (`build/hd272/<cell>/fira_hd272__<cell>.rc.spice`,
  `build/hs333/<cell>/rc/fira_hs333__<cell>.rc.spice`). Models: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`.
  `.option gmin=1e-15` (ngspice's default 1e-12 S would add 1.8 pA per junction to the standby figures).
- What a family is (pins, Liberty function text, every arc's stimulus as a sequence of input steps) is data:
  `char/families.txt`, format in its header. Nothing about a family is in the C++.
- Delay arcs: 5 x 5 tables, input slew 0.01 0.05 0.15 0.5 1.5 ns (20-80 %), load 0.0005 0.0025 0.008 0.025
  0.07 pF times the drive; delay 50-50 %, transition 20-80 %; internal energy = energy from VPWR over the
  step less C_load V^2 when the output rose (pJ).
- Pin capacitance: charge drawn from the input source over an edge at 0.05 ns slew, from the family's rest
  state; input-pin energy tables (pins that move no output) from the same runs.
- Setup, hold (3 x 3: related and constrained slew 0.01 0.5 1.5 ns) and minimum pulse width: bisection to
  8 ps on pass/fail runs (the output ends at the stated value with no extra edge; a pulse must reach the
  far rail within 10 %); each table point starts from a prediction of its neighbours.
- Leakage: every input combination (less `forbid`) after every `write` sequence; the state a transient
  leaves is set by `.nodeset` on every internal node for an operating point; power = VPWR and inputs at 1,
  with a `when` of inputs and outputs. cell_leakage_power is the mean over the states.
- Failures name the cell, corner and arc (`fira char: cell X corner K arc D->Q (char/families.txt:35) slew
  .. load ..: step 2: Q does not switch`); no result file is written, so no Liberty holds that cell.
- Checks in `make check` (mk/lib.mk): committed Liberty equals the regenerated one (cell and first differing
  line), OpenSTA and yosys read it with no warning, one arc per cell re-simulated at an off-grid point (0.1 ns,
  0.005 pF x drive) within 10 % of the interpolated table (`tests/lib/spotcheck.py`), the characterizer's
  bad-input cases (`tests/lib/bad_char.sh`), every cell has a datasheet stating its Liberty area, and
  `tests/lib/neg_lib.sh`: a halved delay, a changed value, a missing brace and a stale datasheet are caught.
