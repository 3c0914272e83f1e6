# fira_hd272__lat_n_x2

D latch, transparent while GATE_N=0, Q = D.

![layout of fira_hd272__lat_n_x2](../../build/datasheets/hd272/lat_n_x2.png)

*(picture rendered by KLayout at build time: `make datasheets`; not committed)*

All figures at tt_025C_1v80 unless marked ss (ss_100C_1v60), from `lib/hd272/` (ngspice on the Magic-extracted netlist with R and C), at input slew 0.1 ns and load 0.01 pF (0.005 pF x drive 2).

| | |
|---|---|
| area | 15.010 um^2 |
| sky130_fd_sc_hd__dlxtn_2 area | 16.266 um^2 |

## Pins

| pin | direction | capacitance (pF) | min pulse width (ns) |
|---|---|---|---|
| D | input | 0.00181 | - |
| GATE_N | input | 0.00172 | low 0.284 |
| Q | output | - | - |

## Delay and energy

| arc | type | rise (ns) | fall (ns) | rise slew | fall slew | energy rise/fall (fJ) | ss rise/fall (ns) |
|---|---|---|---|---|---|---|---|
| D->Q | combinational | 0.226 | 0.519 | 0.099 | 0.130 | 24.11/26.53 | 0.361/0.859 |
| GATE_N->Q | falling_edge | 0.404 | 0.679 | 0.100 | 0.130 | 42.14/40.88 | 0.640/1.134 |

Clock output GATE_N->Q: rise/fall = 0.59 (rise 0.404 ns, fall 0.679 ns).

## Setup and hold (ns, related and constrained slew 0.1 ns)

| pin | to | type | rise | fall |
|---|---|---|---|---|
| D | GATE_N | setup_rising | 0.121 | 0.329 |
| D | GATE_N | hold_rising | -0.103 | -0.312 |

## Standby leakage per state (pW, tt)

| state | this cell | sky130_fd_sc_hd__dlxtn_2 (same bench, kit netlist) |
|---|---|---|
| !D&!GATE_N&!Q | 13.65 | 12.67 |
| !D&GATE_N&!Q | 13.65 | 12.71 |
| !D&GATE_N&Q | 8.66 | 6.13 |
| D&!GATE_N&Q | 8.65 | 8.61 |
| D&GATE_N&!Q | 13.70 | 15.24 |
| D&GATE_N&Q | 8.65 | 8.61 |

mean 11.16 pW, worst 13.70 pW; sky130_fd_sc_hd__dlxtn_2: mean 10.66 pW, worst 15.24 pW.
At ss: mean 15.19 pW.
