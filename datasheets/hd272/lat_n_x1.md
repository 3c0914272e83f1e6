# fira_hd272__lat_n_x1

D latch, transparent while GATE_N=0, Q = D.

![layout of fira_hd272__lat_n_x1](../../build/datasheets/hd272/lat_n_x1.png)

*(picture rendered by KLayout at build time: `make datasheets`; not committed)*

All figures at tt_025C_1v80 unless marked ss (ss_100C_1v60), from `lib/hd272/` (ngspice on the Magic-extracted netlist with R and C), at input slew 0.1 ns and load 0.005 pF (0.005 pF x drive 1).

| | |
|---|---|
| area | 13.760 um^2 |
| sky130_fd_sc_hd__dlxtn_1 area | 15.014 um^2 |

## Pins

| pin | direction | capacitance (pF) | min pulse width (ns) |
|---|---|---|---|
| D | input | 0.00179 | - |
| GATE_N | input | 0.00190 | low 0.267 |
| Q | output | - | - |

## Delay and energy

| arc | type | rise (ns) | fall (ns) | rise slew | fall slew | energy rise/fall (fJ) | ss rise/fall (ns) |
|---|---|---|---|---|---|---|---|
| D->Q | combinational | 0.211 | 0.463 | 0.095 | 0.116 | 18.03/22.63 | 0.336/0.766 |
| GATE_N->Q | falling_edge | 0.379 | 0.626 | 0.097 | 0.116 | 36.20/37.10 | 0.597/1.045 |

Clock output GATE_N->Q: rise/fall = 0.61 (rise 0.379 ns, fall 0.626 ns).

## Setup and hold (ns, related and constrained slew 0.1 ns)

| pin | to | type | rise | fall |
|---|---|---|---|---|
| D | GATE_N | setup_rising | 0.107 | 0.258 |
| D | GATE_N | hold_rising | -0.098 | -0.254 |

## Standby leakage per state (pW, tt)

| state | this cell | sky130_fd_sc_hd__dlxtn_1 (same bench, kit netlist) |
|---|---|---|
| !D&!GATE_N&!Q | 10.94 | 9.94 |
| !D&GATE_N&!Q | 10.94 | 9.98 |
| !D&GATE_N&Q | 8.52 | 5.90 |
| D&!GATE_N&Q | 8.52 | 8.38 |
| D&GATE_N&!Q | 10.99 | 12.51 |
| D&GATE_N&Q | 8.52 | 8.38 |

mean 9.74 pW, worst 10.99 pW; sky130_fd_sc_hd__dlxtn_1: mean 9.18 pW, worst 12.51 pW.
At ss: mean 14.38 pW.
