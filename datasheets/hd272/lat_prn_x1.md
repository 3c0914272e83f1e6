# fira_hd272__lat_prn_x1

D latch, transparent while GATE=1; RESET_B=0 forces Q=0 asynchronously.

![layout of fira_hd272__lat_prn_x1](../../build/datasheets/hd272/lat_prn_x1.png)

*(picture rendered by KLayout at build time: `make datasheets`; not committed)*

All figures at tt_025C_1v80 unless marked ss (ss_100C_1v60), from `lib/hd272/` (ngspice on the Magic-extracted netlist with R and C), at input slew 0.1 ns and load 0.005 pF (0.005 pF x drive 1).

| | |
|---|---|
| area | 17.520 um^2 |
| sky130_fd_sc_hd__dlrtp_1 area | 16.266 um^2 |

## Pins

| pin | direction | capacitance (pF) | min pulse width (ns) |
|---|---|---|---|
| D | input | 0.00177 | - |
| GATE | input | 0.00189 | high 0.156 |
| RESET_B | input | 0.00181 | low 0.249 |
| Q | output | - | - |

## Delay and energy

| arc | type | rise (ns) | fall (ns) | rise slew | fall slew | energy rise/fall (fJ) | ss rise/fall (ns) |
|---|---|---|---|---|---|---|---|
| D->Q | combinational | 0.252 | 0.470 | 0.106 | 0.114 | 19.86/21.41 | 0.409/0.779 |
| GATE->Q | rising_edge | 0.396 | 0.467 | 0.107 | 0.114 | 32.43/28.94 | 0.650/0.789 |
| RESET_B->Q | clear | - | 0.330 | - | 0.086 | -/25.19 | -/0.509 |

Clock output GATE->Q: rise/fall = 0.85 (rise 0.396 ns, fall 0.467 ns).

## Setup and hold (ns, related and constrained slew 0.1 ns)

| pin | to | type | rise | fall |
|---|---|---|---|---|
| D | GATE | setup_falling | -0.017 | 0.293 |
| D | GATE | hold_falling | 0.025 | -0.290 |

## Standby leakage per state (pW, tt)

| state | this cell | sky130_fd_sc_hd__dlrtp_1 (same bench, kit netlist) |
|---|---|---|
| !D&!GATE&!RESET_B&!Q | 10.90 | 5.83 |
| !D&!GATE&RESET_B&!Q | 10.94 | 5.99 |
| !D&!GATE&RESET_B&Q | 12.58 | 8.61 |
| !D&GATE&!RESET_B&!Q | 10.90 | 5.78 |
| !D&GATE&RESET_B&!Q | 10.94 | 5.94 |
| D&!GATE&!RESET_B&!Q | 10.91 | 8.36 |
| D&!GATE&RESET_B&!Q | 10.99 | 8.53 |
| D&!GATE&RESET_B&Q | 12.57 | 11.11 |
| D&GATE&!RESET_B&!Q | 11.00 | 8.40 |
| D&GATE&RESET_B&Q | 12.57 | 11.11 |

mean 11.43 pW, worst 12.58 pW; sky130_fd_sc_hd__dlrtp_1: mean 7.97 pW, worst 11.11 pW.
At ss: mean 15.72 pW.
