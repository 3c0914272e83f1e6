# fira_hd272__clkgate_p_x2

positive clock gate: enable latch transparent while CLK=0, GCLK = CLK AND latched GATE.

![layout of fira_hd272__clkgate_p_x2](../../build/datasheets/hd272/clkgate_p_x2.png)

*(picture rendered by KLayout at build time: `make datasheets`; not committed)*

All figures at tt_025C_1v80 unless marked ss (ss_100C_1v60), from `lib/hd272/` (ngspice on the Magic-extracted netlist with R and C), at input slew 0.1 ns and load 0.01 pF (0.005 pF x drive 2).

| | |
|---|---|
| area | 16.270 um^2 |
| sky130_fd_sc_hd__dlclkp_2 area | 18.768 um^2 |

## Pins

| pin | direction | capacitance (pF) | min pulse width (ns) |
|---|---|---|---|
| CLK | input | 0.00784 | high 0.127/low 0.203 |
| GATE | input | 0.00187 | - |
| GCLK | output | - | - |

## Delay and energy

| arc | type | rise (ns) | fall (ns) | rise slew | fall slew | energy rise/fall (fJ) | ss rise/fall (ns) |
|---|---|---|---|---|---|---|---|
| CLK->GCLK | combinational | 0.183 | 0.242 | 0.087 | 0.068 | 11.36/29.32 | 0.283/0.370 |

Clock output CLK->GCLK: rise/fall = 0.76 (rise 0.183 ns, fall 0.242 ns).

## Setup and hold (ns, related and constrained slew 0.1 ns)

| pin | to | type | rise | fall |
|---|---|---|---|---|
| GATE | CLK | setup_rising | 0.070 | 0.323 |
| GATE | CLK | hold_rising | -0.064 | -0.320 |

## Standby leakage per state (pW, tt)

| state | this cell | sky130_fd_sc_hd__dlclkp_2 (same bench, kit netlist) |
|---|---|---|
| !CLK&!GATE&!GCLK | 9.60 | 11.05 |
| !CLK&GATE&!GCLK | 9.80 | 12.70 |
| CLK&!GATE&!GCLK | 12.17 | 11.08 |
| CLK&!GATE&GCLK | 15.24 | 12.83 |
| CLK&GATE&!GCLK | 12.22 | 11.12 |
| CLK&GATE&GCLK | 15.24 | 12.83 |

mean 12.38 pW, worst 15.24 pW; sky130_fd_sc_hd__dlclkp_2: mean 11.94 pW, worst 12.83 pW.
At ss: mean 15.60 pW.
