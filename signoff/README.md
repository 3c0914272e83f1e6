# Physical sign-off scripts

Per cell, from the repository root (`LIB CELL`, e.g. `hd272 lat_p_x1`):

| script | does | main outputs in build/LIB/CELL/ |
|---|---|---|
| `prep.sh` | copy `cells/LIB/CELL.mag` to `fira_LIB__CELL.mag`, check FIXED_BBOX (0 0 n*92 544), write flat GDS | `fira_LIB__CELL.{mag,gds}` |
| `drc_magic.sh` | Magic `drc(full)`, whole hierarchy, on tap wrapper and abutment array (`wrappers.tcl`) | `*__tapwrap.mag`, `*__array.mag` |
| `drc_klayout.sh` | kit deck `sky130A_mr.drc` feol/beol/offgrid, one run on shipped GDS + flat wrapper + flat array | `*__klbatch.{gds,lyrdb}` |
| `lvs.sh` | `ext2spice lvs` + `netgen -batch lvs` against `cells/LIB/CELL.cdl` | `lvs/lvs.out`, `lvs/*.spice` |
| `extract_rc.sh` | extraction with R (extresist) and C (coupling) | `fira_LIB__CELL.rc.spice` |

Each writes `<check>.log` and a one-line `<check>.verdict` (`PASS|FAIL check cell detail time`) and
exits 0 once the verdict exists.  `summary.sh LIB CELL...` prints all verdicts and exits 1 unless
all are PASS.  Make: `make -f signoff/signoff.mk -j8 [LIB=hd272] [CELLS="a b"] [signoff|signoff-lvs|...]`.

Environment: `PDK_ROOT`, `PYTHON_EXE` (python with klayout); optional `FIRA_CELLS`, `FIRA_BUILD`
(source/output roots), `FIRA_KIT` (default sky130_fd_sc_hd), `FIRA_KL_THREADS` (default 1).

Negative tests (need a prepped cell): `tests/neg_all.sh LIB CELL` runs `neg_prep`, `neg_drc`,
`neg_lvs`, `neg_rc`; each damages a copy under `build/_neg/` and exits non-zero if a check misses it.
