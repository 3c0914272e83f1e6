* clkgate_n_x1: OR-type negative clock gate, GCLK = CLK OR NOT latched GATE
* Hand schematic for the hs333 row (retargeted from hd272 by fira retarget): the same circuit and
* the same device sizes as cells/hd272/clkgate_n_x1.cdl, which the designer keeps for hs333.
* Hand schematic, written from the circuit (not extracted).
* GCLK driver (XPG*, XNG*) as balanced by fira retarget --balance rise-fall at tt (CLK->GCLK, 0.1 ns,
* 0.005 pF x drive) and accepted: pull-up 0.42 pull-down 0.92 |rise/fall - 1| 0.9 % (within 10 %)
.SUBCKT fira_hs333__clkgate_n_x1 CLK GATE VGND VNB VPB VPWR GCLK
*.PININFO CLK:I GATE:I VGND:I VNB:I VPB:I VPWR:I GCLK:O
XPC ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XNC ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 a GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP4 m ckb a VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN4 m CLK b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 b GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN5 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 c mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP7 m CLK c VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN7 m ckb e VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 e mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA h CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XPB gb m h VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XNA gb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB gb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPG1 GCLK gb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNG1 GCLK gb VGND VNB sky130_fd_pr__nfet_01v8 w=0.92 l=0.15
.ENDS
