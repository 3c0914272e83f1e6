# fira_hs333__lat_ps_x1

D latch, transparent while GATE=1, Q = D (stack-forced lat_p_x1; same function).

![layout of fira_hs333__lat_ps_x1](../../build/datasheets/hs333/lat_ps_x1.png)

*(picture rendered by KLayout at build time: `make datasheets`; not committed)*

All figures at tt_025C_1v80 unless marked ss (ss_100C_1v60), from `lib/hs333/` (ngspice on the Magic-extracted netlist with R and C), at input slew 0.1 ns and load 0.005 pF (0.005 pF x drive 1).

| | |
|---|---|
| area | 39.960 um^2 |
| sky130_fd_sc_hd__dlxtp_1 area | 15.014 um^2 |

## Pins

| pin | direction | capacitance (pF) | min pulse width (ns) |
|---|---|---|---|
| D | input | 0.00431 | - |
| GATE | input | 0.00356 | high 0.401 |
| Q | output | - | - |

## Delay and energy

| arc | type | rise (ns) | fall (ns) | rise slew | fall slew | energy rise/fall (fJ) | ss rise/fall (ns) |
|---|---|---|---|---|---|---|---|
| D->Q | combinational | 0.546 | 0.896 | 0.197 | 0.169 | 32.96/44.26 | 0.890/1.379 |
| GATE->Q | rising_edge | 1.027 | 0.824 | 0.197 | 0.164 | 60.72/53.93 | 1.699/1.294 |

Clock output GATE->Q: rise/fall = 1.25 (rise 1.027 ns, fall 0.824 ns).

## Setup and hold (ns, related and constrained slew 0.1 ns)

| pin | to | type | rise | fall |
|---|---|---|---|---|
| D | GATE | setup_falling | -0.234 | 0.621 |
| D | GATE | hold_falling | 0.257 | -0.549 |

## Standby leakage per state (pW, tt)

| state | this cell | lat_p_x1 | sky130_fd_sc_hd__dlxtp_1 (same bench, kit netlist) |
|---|---|---|---|
| !D&!GATE&!Q | 10.86 | 10.94 | 9.98 |
| !D&!GATE&Q | 6.88 | 8.52 | 5.92 |
| !D&GATE&!Q | 10.86 | 10.94 | 9.94 |
| D&!GATE&!Q | 10.87 | 10.99 | 12.51 |
| D&!GATE&Q | 6.88 | 8.52 | 8.40 |
| D&GATE&Q | 8.27 | 8.52 | 8.38 |

mean 9.10 pW, worst 10.87 pW; lat_p_x1: mean 9.74 pW, worst 10.99 pW; sky130_fd_sc_hd__dlxtp_1: mean 9.19 pW, worst 12.51 pW.
At ss: mean 24.27 pW.

## Delay cost of stack forcing

GATE->Q against lat_p_x1: rise 1.027 vs 0.367 ns (+180 %), fall 0.824 vs 0.439 ns (+88 %); area 39.96 vs 19.18 um^2.
