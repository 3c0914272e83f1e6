* clkgate_ps_x1: hand schematic for the hs333 row (retargeted from hd272 by fira retarget).
* Written from cells/hd272/clkgate_ps_x1.cdl (its header explains the circuit); the designer keeps every hd272
* size on hs333 (36 devices, widths and lengths as drawn on hd272) but two: clock balance wants the NAND's
* stacked CLK pull-up XPe, XPf at 0.64 (hd272 0.42). With 0.42 the extracted CLK->GCLK at tt (0.1 ns,
* 0.005 pF) rose in 396 ps and fell in 516 ps (|rise/fall - 1| 23 %: GCLK falls once gb has risen through
* that stack); at 0.64, fira retarget --balance-check measured rise 399.4 ps, fall 386.4 ps, 3.4 % (30 sites,
* attempt 4), and tests/retarget/balance_check.sh rise 405.8 ps, fall 395.1 ps, 2.7 % (26 sites, attempt 5).
* (fira retarget --balance, which resizes the GCLK driver only, balanced it to 4.7 % by narrowing the
* output pull-up to 0.42, at 462/485 ps and 31 sites.)
.SUBCKT fira_hs333__clkgate_ps_x1 CLK GATE VGND VNB VPB VPWR GCLK
*.PININFO CLK:I GATE:I VGND:I VNB:I VPB:I VPWR:I GCLK:O

XPi ckb_pc CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XPj ckb CLK ckb_pc VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XNi ckb_nc CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNj ckb CLK ckb_nc VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPm a_3 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XPn a GATE a_3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XPo m_p4 CLK a VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XPp m CLK m_p4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XNr m_n4 ckb b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNq m ckb m_n4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNn b_3 GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNm b GATE b_3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPk mb_p5 m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPl mb m mb_p5 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNk mb_n5 m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNl mb m mb_n5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPc c_6 mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPd c mb c_6 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPr m_p7 ckb c VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPq m ckb m_p7 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNo m_n7 CLK e VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNp m CLK m_n7 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNc e_6 mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNd e mb e_6 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPe gb_pa CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XPf gb CLK gb_pa VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XPh gb_b mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPg gb mb gb_b VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNf gb_na CLK f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNe gb CLK gb_na VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNh f_b mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNg f mb f_b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPb GCLK_pg1 gb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPa GCLK gb GCLK_pg1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNb GCLK_ng1 gb VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XNa GCLK gb GCLK_ng1 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ENDS
