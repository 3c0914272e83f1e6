# fira_hs333__clkgate_pse_x1

positive clock gate with scan enable: latch transparent while CLK=0, GCLK = CLK AND latched (GATE OR SCE).

![layout of fira_hs333__clkgate_pse_x1](../../build/datasheets/hs333/clkgate_pse_x1.png)

*(picture rendered by KLayout at build time: `make datasheets`; not committed)*

All figures at tt_025C_1v80 unless marked ss (ss_100C_1v60), from `lib/hs333/` (ngspice on the Magic-extracted netlist with R and C), at input slew 0.1 ns and load 0.005 pF (0.005 pF x drive 1).

| | |
|---|---|
| area | 25.570 um^2 |
| sky130_fd_sc_hd__sdlclkp_1 area | 18.768 um^2 |

## Pins

| pin | direction | capacitance (pF) | min pulse width (ns) |
|---|---|---|---|
| CLK | input | 0.00886 | high 0.109/low 0.168 |
| GATE | input | 0.00190 | - |
| SCE | input | 0.00212 | - |
| GCLK | output | - | - |

## Delay and energy

| arc | type | rise (ns) | fall (ns) | rise slew | fall slew | energy rise/fall (fJ) | ss rise/fall (ns) |
|---|---|---|---|---|---|---|---|
| CLK->GCLK | combinational | 0.162 | 0.200 | 0.086 | 0.060 | 7.88/29.03 | 0.248/0.301 |

Clock output CLK->GCLK: rise/fall = 0.81 (rise 0.162 ns, fall 0.200 ns).

## Setup and hold (ns, related and constrained slew 0.1 ns)

| pin | to | type | rise | fall |
|---|---|---|---|---|
| GATE | CLK | setup_rising | 0.076 | 0.561 |
| GATE | CLK | hold_rising | -0.069 | -0.554 |
| SCE | CLK | setup_rising | 0.076 | 0.560 |
| SCE | CLK | hold_rising | -0.069 | -0.556 |

## Standby leakage per state (pW, tt)

| state | this cell | sky130_fd_sc_hd__sdlclkp_1 (same bench, kit netlist) |
|---|---|---|
| !CLK&!GATE&!SCE&!GCLK | 6.94 | 8.42 |
| !CLK&!GATE&SCE&!GCLK | 7.10 | 10.04 |
| !CLK&GATE&!SCE&!GCLK | 7.08 | 12.45 |
| !CLK&GATE&SCE&!GCLK | 7.09 | 12.45 |
| CLK&!GATE&!SCE&!GCLK | 9.47 | 8.51 |
| CLK&!GATE&!SCE&GCLK | 15.11 | 12.85 |
| CLK&!GATE&SCE&!GCLK | 9.52 | 12.67 |
| CLK&!GATE&SCE&GCLK | 15.11 | 16.86 |
| CLK&GATE&!SCE&!GCLK | 9.52 | 15.08 |
| CLK&GATE&!SCE&GCLK | 15.11 | 19.28 |
| CLK&GATE&SCE&!GCLK | 9.52 | 15.08 |
| CLK&GATE&SCE&GCLK | 15.10 | 19.27 |

mean 10.56 pW, worst 15.11 pW; sky130_fd_sc_hd__sdlclkp_1: mean 13.58 pW, worst 19.28 pW.
At ss: mean 18.33 pW.
