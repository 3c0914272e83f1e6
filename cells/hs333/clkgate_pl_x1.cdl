* clkgate_pl_x1: hand schematic for the hs333 row (retargeted from hd272 by fira retarget, which takes these
* sizes: src/cli/cmd_retarget.cpp resize()).  Written from cells/hd272/clkgate_pl_x1.cdl (its header
* explains the circuit).  Sizes accepted on hs333: the m stage's series pull-up and pull-down devices are
* wider than on hd272 (XPe XPh 0.42 -> 0.84, XNe XNh 0.42 -> 0.6): with the hd272 sizes the extracted hs333
* cell did not take enable 0 within the 2 ns CLK-low phase after power-up at ss_100C_1v60 (GCLK pulsed on
* the next CLK high).  Clock balance: the NAND's CLK pull-up XPn is 0.64 (hd272 0.42): with 0.42 the
* extracted CLK->GCLK at tt (0.1 ns, 0.005 pF) rose in 163 ps and fell in 194 ps (|rise/fall - 1| 16 %:
* GCLK falls once gb has risen through XPn alone).  The NAND's pull-down XNn, XNp is 0.5 (hd272 0.42): its
* mb input is the LECTOR stage's degraded high (0.88 V at ss_100C_1v60, 1.6 V supply), against which the
* 0.42 pair pulled gb down so slowly that GCLK stood at 1.05-1.35 V 1.9 ns after CLK rose at ss (the
* extracted simulation's 80 % level is 1.28 V; it failed in one layout); with 0.5 GCLK is at 1.60 V there.
* With both, fira retarget --balance-check measured rise 157.2 ps, fall 164.1 ps, 4.2 %, at 20 sites.
* Every other device keeps its hd272 size.
.SUBCKT fira_hs333__clkgate_pl_x1 CLK GATE VGND VNB VPB VPWR GCLK
*.PININFO CLK:I GATE:I VGND:I VNB:I VPB:I VPWR:I GCLK:O
XPa ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XNa ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPe m_u CLK a VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XNe m_d CLK e VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XPf m m_d m_u VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNf m m_u m_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPg m_u ckb c VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNg m_d ckb b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPh a GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XNh b GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XPi c mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNi e mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPj mb_u m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNj mb_d m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPk mb mb_d mb_u VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XNk mb mb_u mb_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPn gb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XNn gb CLK f VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XPp gb mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNp f mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XPq GCLK gb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNq GCLK gb VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ENDS
