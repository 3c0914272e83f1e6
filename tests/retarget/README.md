# fira retarget: tests and checks

    fira retarget --cell lat_p_x1 [--solver cpsat|z3|z3-smt] [--keep-folds] [-o build/hs333] [--stages]
    fira retarget --all --solver cpsat          # the cells of cells/hd272/cells.txt; defaults --from hd272 --to hs333
    make retarget-hs333                         # mk/retarget.mk: --all into build/hs333, verdict build/hs333/retarget.verdict
    make -j8 check-hs333                        # per cell: check_cell.sh; summary build/hs333/check.verdict
    make retarget-test                          # the ctests below

Stages (one module each, plain data between them; `--stages` writes `<out>/<cell>.stages.txt`):
symbolic cell (`fira import`, in process) -> `src/place` (fold model, order model: positions and flips of
every p and n finger, split gates where the band between the rows holds two poly contacts) -> `src/route`
(lanes; li1 strip extents, poly contact heights, up to two met1 trunks per net on the template's free
tracks) -> `src/compact` (rectangles tied to lanes, rule-table spacings as a constraint graph, longest
path in LEMON for x, width rounded up to whole 0.48 um sites, y pass checking the same spacings) ->
`src/layout` (.mag with MASKHINTS implant/HVTP bands and FIXED_BBOX, GDS by Magic `gds write`).

| file | what |
|---|---|
| `check_cell.sh DIR CELL` | Magic DRC full style, every rule counted, on the cell between two hs333 taps (`tap_1` of `cells/hs333/rowcells.py`) and on a 3-row abutment array (outer rows flipped; tap, a run of the cell, tap, a run with one copy mirrored, tap; runs of three, two for cells wider than 9.3 um); the kit KLayout deck (feol beol offgrid) on DIR/CELL.gds in the same arrangements by reference (`klayout_check.py`); netgen LVS against `cells/hs333/CELL.cdl`, or for a cell with no devices its power nets against `cells/hs333/CELL.power` (`power_lvs.py`, from the `equiv` lines of Magic's extraction) |
| `neg_rowcells.sh DIR` | damaged row cells must fail check_cell.sh: tap_1 without its n-tap contacts (power LVS and nwell.4), fill_1 with VPWR shorted to VGND (power LVS), fill_2 with a short n-well (DRC); the good copies must pass |
| `test_retarget_stages.cpp` | ctest `retarget_stages`: CP-SAT and z3 reach the same optimum of the order model on lat_p_x1 (one break, as the hand-drawn hd272 cell); routed strips keep p above n in every lane; compaction keeps every spacing of a small case and refuses a short and a positive cycle; template values |
| `test_retarget_cell.sh FIRA [CELL] [SOLVER]` | ctest `retarget_lat_p_x1`: retarget, byte-identical .mag on a second run, check_cell.sh passes, a pin swap fails LVS, an li1 notch fails DRC, unknown cell (no output left), `--balance` with a bad mode (exit 2), a cell with no clock output built as without `--balance`, no cell (exit 2) |

| `bad_input.sh [FIRA]` | unknown cell, truncated and garbage source .mag, a template too small for a device, a single met1 track (infeasible track assignment): each exits non-zero naming the cell and the cause, and leaves nothing of the cell in the output folder; a control run with good inputs must pass |
| `all_solvers.sh SOLVER OUT [REF\|-] [CELL[:ARGS] ...]` | `--all` (or one run a CELL, with that cell's fira options ARGS, commas for spaces) with one solver; with REF each cell is retargeted again at the attempt REF's run kept (REF/retarget.log) and must be byte-identical to the signed-off REF cell (CP-SAT, against build/hs333), else each must pass `check_cell.sh` (Magic DRC, KLayout, LVS; z3, on all 17 cells: mk/retarget.mk) |
| `proof_lector_lvs.sh [DIR]` | LECTOR proof on the retargeted hs333 lat_pl_x1: LVS against `tests/cases/hs333_lat_pl_x1_lct_self.cdl` (one LCT gate on its own source) must fail, against the good CDL pass |

Routability attempts (`src/cli/cmd_retarget.cpp`): the plain order model first; when its placement does not
route, attempts 2..4 with `place::Options` no_cross (no split column whose two pads would have to cross
the slot beside them; no keeper slot with VGND on the p row over VPWR on the n row, and a keeper's
off-row power slot keeps the other row free), density (routed nets crossing a cut at most 7, 6, 5) and
extra positions (0, 2, 4), and attempt 5, which keeps the source layout's column order and orientation (`--keep-order` runs it alone; every attempt hands that order to z3 as its starting point): all of them are tried and the narrowest kept.  Every attempt's GDS is read back (NPC, 95/20):
where Magic's NPC holds a gap or notch below npc.2 (0.27 um; Magic's DRC does not check it, the kit deck
does), the cell is compacted again with `Problem::npc_apart` (poly contacts' NPC 0.27 apart across lanes),
and if the gap is between a split gate's two pads, routed again with `route::Options::npc_window`.  `--attempt K` runs one only, `--jobs N` retargets N cells at once (results are the same).

With a time limit reached (4 per model by default; CP-SAT's deterministic time, z3's resource count) the
status column says `feasible`; the result is the same from run to run with either solver.
