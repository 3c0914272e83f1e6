# fira_hs333__clkgate_n_x1

OR-type negative clock gate: enable latch transparent while CLK=1, GCLK = CLK OR NOT latched GATE.

![layout of fira_hs333__clkgate_n_x1](../../build/datasheets/hs333/clkgate_n_x1.png)

*(picture rendered by KLayout at build time: `make datasheets`; not committed)*

All figures at tt_025C_1v80 unless marked ss (ss_100C_1v60), from `lib/hs333/` (ngspice on the Magic-extracted netlist with R and C), at input slew 0.1 ns and load 0.005 pF (0.005 pF x drive 1).

| | |
|---|---|
| area | 20.780 um^2 |
| sky130_fd_sc_hd__dlclkp_1 area | 17.517 um^2 |

## Pins

| pin | direction | capacitance (pF) | min pulse width (ns) |
|---|---|---|---|
| CLK | input | 0.00775 | high 0.092/low 0.214 |
| GATE | input | 0.00194 | - |
| GCLK | output | - | - |

## Delay and energy

| arc | type | rise (ns) | fall (ns) | rise slew | fall slew | energy rise/fall (fJ) | ss rise/fall (ns) |
|---|---|---|---|---|---|---|---|
| CLK->GCLK | combinational | 0.144 | 0.249 | 0.081 | 0.067 | 7.25/27.29 | 0.209/0.369 |

Clock output CLK->GCLK: rise/fall = 0.58 (rise 0.144 ns, fall 0.249 ns).

## Setup and hold (ns, related and constrained slew 0.1 ns)

| pin | to | type | rise | fall |
|---|---|---|---|---|
| GATE | CLK | setup_falling | 0.144 | 0.291 |
| GATE | CLK | hold_falling | -0.138 | -0.287 |

## Standby leakage per state (pW, tt)

| state | this cell | sky130_fd_sc_hd__dlclkp_1 (same bench, kit netlist) |
|---|---|---|
| !CLK&!GATE&GCLK | 6.91 | - |
| !CLK&!GATE&!GCLK | 7.17 | 8.33 |
| !CLK&GATE&GCLK | 6.96 | - |
| !CLK&GATE&!GCLK | 7.17 | 9.97 |
| CLK&!GATE&GCLK | 9.43 | 12.61 |
| CLK&GATE&GCLK | 7.15 | 12.61 |

mean 7.46 pW, worst 9.43 pW; sky130_fd_sc_hd__dlclkp_1: mean 10.04 pW, worst 12.61 pW.
At ss: mean 17.29 pW.
