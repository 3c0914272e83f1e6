# char/leakage/: standby leakage of the leakage variants, and the sleepy-keeper proof

Issue 3's leakage sweep and sleepy-keeper transient test.  Python 3 standard library and ngspice only;
models `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` (path written into each deck).

    # every input state of a variant and of its plain cell, ngspice .op, one session per cell (in parallel)
    python3 char/leakage/sweep.py --corner tt_025C_1v80 lat_ps_x1 lat_pl_x1 clkgate_ps_x1 clkgate_pl_x1 lat_pk_x1
    python3 char/leakage/sweep.py --corner ss_100C_1v60 lat_ps_x1 ...
    # sleepy keeper on the extracted netlist (make build/proof/sleepy_keeper_<corner>.verdict runs it)
    python3 char/leakage/sleepy_keeper.py --corner tt_025C_1v80

    # delay cost (GATE->Q, CLK->GCLK at 5 fF) of each variant and its plain cell, extracted netlists
    python3 char/leakage/delay.py --corner tt_025C_1v80
    # the committed tables and reports/leakage_hd272.md
    make leakage-report

Files:
- `sweep.py` writes `<variant>_<corner>.txt` here: standby current per input state for the variant and its
  plain cell (`PLAIN` in the script), the reduction per state, the gate-induced drain/source leakage part,
  and a summary line (worst state, mean, target).  One verdict line per variant on stdout; PASS means both
  sessions ran, every state held its intended value (.nodeset on m, mb, Q; checked after the .op) and the
  supply and ground currents balance.  Whether the issue's target is met is stated in the line; add
  `--require-target` to make a missed target a FAIL.
- `sleepy_keeper.py` (issue 3 proof): hold Q=1 and Q=0 through 1.2 us of SLEEP=1 with D toggling, correct
  after wake; Q follows D with GATE open and never with GATE closed; the levels Q reaches in sleep are
  checked against `lat_pk_x1.swing` (the datasheet's stated sleep levels, per corner).
- `delay.py`: clock-to-output delay, rise and fall, of each variant against its plain cell (one ngspice
  session; the extracted netlist where the cell is drawn, else the hand CDL, marked in the table).
- `report.py`: `reports/leakage_hd272.md` from the sweep's verdict lines, the delay tables and the drawn widths.
- `lat_pk_x1.swing`: stated sleep levels of lat_pk_x1 (`<corner> q1_min <V> q0_max <V>`), with the
  measurement they come from.

Conditions and caveats (also in each table's header):
- Netlist: the hand CDL (no junction areas: leakage needs no parasitics).
- gmin 1e-15 S: ngspice's default 1e-12 S puts 1.8 pA across every reverse-biased junction at 1.8 V, more
  than the channel leakage of a whole latch at tt; itl1=2000 so that .op converges without gmin stepping
  (which would drop the .nodeset and land latches in the wrong state).
- At tt_025C_1v80 the standby current of the plain cells is ~97 % gate-induced drain leakage (GIDL) of
  off pfet_01v8_hvt devices with the full supply between gate and drain (2.2 pA per 0.42 um); channel
  leakage is ~0.15 pA per cell.  Stacking does not reduce GIDL (the device next to the low node keeps the
  full gate-drain voltage), so the stack variants gain only at ss_100C_1v60, where channel leakage is half
  of the total.
- GIDL in the sky130 models depends on the device's bin, not only on its width: at tt an off
  pfet_01v8_hvt with 1.8 V between gate and drain leaks 2.25 pA at w=0.42 l=0.15, 0.66 pA at l=0.8, and
  some bins of w=0.42 (l=0.4, 0.5, 0.6) stop ngspice at ss_100C_1v60 (BSIM4 Pclm < 0) or leak microamps.
  lat_pk_x1's unavoidable full-swing off pfets are therefore l=0.8 (see its CDL header).
- lat_pk_x1 sleep states: the .op point is the long-sleep equilibrium.  The keepers (Vgs about 0 by
  construction) do not make the sleeping loop bistable against the GIDL of the off pull-ups, so the held
  value decays over about a millisecond (see the swing file); the sweep does not check Q in those states.
