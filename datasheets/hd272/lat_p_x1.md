# fira_hd272__lat_p_x1

D latch, transparent while GATE=1, Q = D.

![layout of fira_hd272__lat_p_x1](../../build/datasheets/hd272/lat_p_x1.png)

*(picture rendered by KLayout at build time: `make datasheets`; not committed)*

All figures at tt_025C_1v80 unless marked ss (ss_100C_1v60), from `lib/hd272/` (ngspice on the Magic-extracted netlist with R and C), at input slew 0.1 ns and load 0.005 pF (0.005 pF x drive 1).

| | |
|---|---|
| area | 13.760 um^2 |
| sky130_fd_sc_hd__dlxtp_1 area | 15.014 um^2 |

## Pins

| pin | direction | capacitance (pF) | min pulse width (ns) |
|---|---|---|---|
| D | input | 0.00178 | - |
| GATE | input | 0.00179 | high 0.144 |
| Q | output | - | - |

## Delay and energy

| arc | type | rise (ns) | fall (ns) | rise slew | fall slew | energy rise/fall (fJ) | ss rise/fall (ns) |
|---|---|---|---|---|---|---|---|
| D->Q | combinational | 0.207 | 0.441 | 0.096 | 0.105 | 16.85/21.67 | 0.328/0.727 |
| GATE->Q | rising_edge | 0.369 | 0.435 | 0.096 | 0.105 | 30.37/29.97 | 0.598/0.735 |

Clock output GATE->Q: rise/fall = 0.85 (rise 0.369 ns, fall 0.435 ns).

## Setup and hold (ns, related and constrained slew 0.1 ns)

| pin | to | type | rise | fall |
|---|---|---|---|---|
| D | GATE | setup_falling | -0.061 | 0.273 |
| D | GATE | hold_falling | 0.071 | -0.266 |

## Standby leakage per state (pW, tt)

| state | this cell | sky130_fd_sc_hd__dlxtp_1 (same bench, kit netlist) |
|---|---|---|
| !D&!GATE&!Q | 10.94 | 9.98 |
| !D&!GATE&Q | 8.52 | 5.92 |
| !D&GATE&!Q | 10.94 | 9.94 |
| D&!GATE&!Q | 10.99 | 12.51 |
| D&!GATE&Q | 8.52 | 8.40 |
| D&GATE&Q | 8.52 | 8.38 |

mean 9.74 pW, worst 10.99 pW; sky130_fd_sc_hd__dlxtp_1: mean 9.19 pW, worst 12.51 pW.
At ss: mean 14.38 pW.
