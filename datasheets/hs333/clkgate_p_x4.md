# fira_hs333__clkgate_p_x4

positive clock gate: enable latch transparent while CLK=0, GCLK = CLK AND latched GATE.

![layout of fira_hs333__clkgate_p_x4](../../build/datasheets/hs333/clkgate_p_x4.png)

*(picture rendered by KLayout at build time: `make datasheets`; not committed)*

All figures at tt_025C_1v80 unless marked ss (ss_100C_1v60), from `lib/hs333/` (ngspice on the Magic-extracted netlist with R and C), at input slew 0.1 ns and load 0.02 pF (0.005 pF x drive 4).

| | |
|---|---|
| area | 28.770 um^2 |
| sky130_fd_sc_hd__dlclkp_4 area | 21.270 um^2 |

## Pins

| pin | direction | capacitance (pF) | min pulse width (ns) |
|---|---|---|---|
| CLK | input | 0.00783 | high 0.185/low 0.314 |
| GATE | input | 0.00196 | - |
| GCLK | output | - | - |

## Delay and energy

| arc | type | rise (ns) | fall (ns) | rise slew | fall slew | energy rise/fall (fJ) | ss rise/fall (ns) |
|---|---|---|---|---|---|---|---|
| CLK->GCLK | combinational | 0.249 | 0.356 | 0.105 | 0.099 | 28.43/42.93 | 0.399/0.556 |

Clock output CLK->GCLK: rise/fall = 0.70 (rise 0.249 ns, fall 0.356 ns).

## Setup and hold (ns, related and constrained slew 0.1 ns)

| pin | to | type | rise | fall |
|---|---|---|---|---|
| GATE | CLK | setup_rising | 0.070 | 0.323 |
| GATE | CLK | hold_rising | -0.067 | -0.320 |

## Standby leakage per state (pW, tt)

| state | this cell | sky130_fd_sc_hd__dlclkp_4 (same bench, kit netlist) |
|---|---|---|
| !CLK&!GATE&!GCLK | 15.07 | 16.53 |
| !CLK&GATE&!GCLK | 15.26 | 18.26 |
| CLK&!GATE&!GCLK | 17.63 | 16.69 |
| CLK&!GATE&GCLK | 15.78 | 13.53 |
| CLK&GATE&!GCLK | 17.68 | 16.74 |
| CLK&GATE&GCLK | 15.77 | 13.53 |

mean 16.20 pW, worst 17.68 pW; sky130_fd_sc_hd__dlclkp_4: mean 15.88 pW, worst 18.26 pW.
At ss: mean 24.75 pW.
