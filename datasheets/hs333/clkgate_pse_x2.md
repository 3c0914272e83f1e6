# fira_hs333__clkgate_pse_x2

positive clock gate with scan enable: latch transparent while CLK=0, GCLK = CLK AND latched (GATE OR SCE).

![layout of fira_hs333__clkgate_pse_x2](../../build/datasheets/hs333/clkgate_pse_x2.png)

*(picture rendered by KLayout at build time: `make datasheets`; not committed)*

All figures at tt_025C_1v80 unless marked ss (ss_100C_1v60), from `lib/hs333/` (ngspice on the Magic-extracted netlist with R and C), at input slew 0.1 ns and load 0.01 pF (0.005 pF x drive 2).

| | |
|---|---|
| area | 30.370 um^2 |
| sky130_fd_sc_hd__sdlclkp_2 area | 20.019 um^2 |

## Pins

| pin | direction | capacitance (pF) | min pulse width (ns) |
|---|---|---|---|
| CLK | input | 0.00713 | high 0.133/low 0.209 |
| GATE | input | 0.00215 | - |
| SCE | input | 0.00200 | - |
| GCLK | output | - | - |

## Delay and energy

| arc | type | rise (ns) | fall (ns) | rise slew | fall slew | energy rise/fall (fJ) | ss rise/fall (ns) |
|---|---|---|---|---|---|---|---|
| CLK->GCLK | combinational | 0.194 | 0.252 | 0.092 | 0.071 | 15.21/29.35 | 0.303/0.387 |

Clock output CLK->GCLK: rise/fall = 0.77 (rise 0.194 ns, fall 0.252 ns).

## Setup and hold (ns, related and constrained slew 0.1 ns)

| pin | to | type | rise | fall |
|---|---|---|---|---|
| GATE | CLK | setup_rising | 0.120 | 0.625 |
| GATE | CLK | hold_rising | -0.117 | -0.620 |
| SCE | CLK | setup_rising | 0.120 | 0.618 |
| SCE | CLK | hold_rising | -0.114 | -0.614 |

## Standby leakage per state (pW, tt)

| state | this cell | sky130_fd_sc_hd__sdlclkp_2 (same bench, kit netlist) |
|---|---|---|
| !CLK&!GATE&!SCE&!GCLK | 9.67 | 11.14 |
| !CLK&!GATE&SCE&!GCLK | 9.83 | 12.77 |
| !CLK&GATE&!SCE&!GCLK | 9.81 | 15.18 |
| !CLK&GATE&SCE&!GCLK | 9.83 | 15.18 |
| CLK&!GATE&!SCE&!GCLK | 12.20 | 11.23 |
| CLK&!GATE&!SCE&GCLK | 15.27 | 13.08 |
| CLK&!GATE&SCE&!GCLK | 12.25 | 15.40 |
| CLK&!GATE&SCE&GCLK | 15.27 | 17.09 |
| CLK&GATE&!SCE&!GCLK | 12.25 | 17.81 |
| CLK&GATE&!SCE&GCLK | 15.27 | 19.50 |
| CLK&GATE&SCE&!GCLK | 12.25 | 17.81 |
| CLK&GATE&SCE&GCLK | 15.27 | 19.50 |

mean 12.43 pW, worst 15.27 pW; sky130_fd_sc_hd__sdlclkp_2: mean 15.47 pW, worst 19.50 pW.
At ss: mean 21.12 pW.
