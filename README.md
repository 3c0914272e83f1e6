# FIRA

FIRA is a standard-cell library project for SKY130: leakage-reduced latches and clock gates drawn on a
2.72 um row that abuts `sky130_fd_sc_hd` (hd272), and later retargeted by a C++17 compactor onto a 3.33 um
row (hs333). See `../shared/STATEMENT_OF_WORK.md` and `../shared/CELLS.md`.

## Two commands on a fresh machine

    make -j$(nproc)          # rebuild every drawn cell and its views (GDS, extraction, DRC reports) into build/
    make check -j$(nproc)    # every test; ends with the line "N passed, N failed"

`.ci/run` runs the second. Both need only what this machine kind ships (Magic, netgen, KLayout, ngspice,
Icarus, python3, `$PDK_ROOT`). The C++ engine (`fira`) is not started yet, so nothing is compiled and no
package is installed so far.

## State (honest)

| part | state |
|---|---|
| hand CDL, `cells/hd272/<cell>.cdl`, 12 plain cells | done; simulated against the Verilog models at tt and ss (`make check`) |
| Verilog models with specify blocks, `verilog/` | done, delays are placeholders until the Liberty exists |
| drawing script `cells/hd272/draw.py` (+ `plans.py`) | works for lat_p_x1; the other 11 cells are not drawn yet |
| lat_p_x1 layout | LVS matches uniquely, extracted RC netlist passes the functional check at tt and ss; **Magic full DRC and the KLayout deck still report met1.2 notch errors**, so it is not yet a signed-off cell |
| sign-off harness `signoff/` | Magic DRC (tap wrapper and abutment array), KLayout deck, netgen LVS, RC extraction, each with a one-line verdict; `make signoff LIB=hd272` runs all of it |
| negative tests `tests/neg_*.sh` | prep, LVS, RC extraction and simulation are run in `make check`; `tests/neg_drc.sh` exists but is left out of `make check` while the cell itself fails DRC (a DRC check cannot prove it caught damage on a cell that already fails) |

`make check` therefore runs: drawing reproducibility (committed .mag equals what `draw.py` writes), LVS and
RC extraction of the drawn cells, simulation of every hand CDL and of the extracted netlists against the
models at tt_025C_1v80 and ss_100C_1v60, and the negative tests. DRC is run by `make signoff` and is not yet
clean; it is not waived, it is unfinished.

## Layout of the repository

- `cells/hd272/` hand CDL, drawn .mag, drawing script `draw.py` and its placement hints `plans.py`
- `verilog/` behavioural models (`mklib.py` writes the prefixed copies into build/)
- `signoff/` sign-off scripts and `signoff.mk`; `char/` the simulation check and its vectors
- `tests/` negative tests and the verdict report; `build/` everything generated (ignored by git)

## Notes

- nfets are drawn at least 0.42 um wide: inside areaid.standardc Magic extracts a narrower scnfet as
  `special_nfet_01v8`, which would not be the kit's `nfet_01v8` that the schematics name.
- Simulation uses `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`.
