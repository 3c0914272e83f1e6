* clkgate_ps_x1: latch-based positive clock gate, GCLK = CLK AND latched GATE; stack-forced clkgate_p_x1
* Hand schematic, written from the circuit (not extracted).
* Stack forcing: every device of clkgate_p_x1 is off-prone (in some held state each one is the only off
* device between a node and a rail), so every device is split into two series devices A (source side:
* rail or the rest of its network) and B (drain side) on the same gate; intermediate nodes <drain>_<dev>, with p or n in
* <dev> where the pfet and nfet halves of one stage would otherwise share a name (the two stacks of a
* stage have separate intermediate nodes).
* Sizing rule: each half keeps the width of the device it replaces.  Halving (the textbook stack) would put
* the nfets at 0.21 um, below the 0.42 um that Magic extracts as nfet_01v8; keeping W keeps each stage's
* P/N ratio and costs about half its current.  One exception: the pfets of the clocked input stage
* (P3, P4: a stack of four pfet_01v8_hvt once split) are 0.64 um, so that m still rises within a 2 ns
* step at ss_100C_1v60 (at 0.42 um the extracted lat_ps_x1, which shares the stage, missed it).  Device names XP<c>/XN<c> pair the
* drawing's columns (c = a..r, left to right); the comment above each line names the clkgate_p_x1 device
* and the half.
.SUBCKT fira_hd272__clkgate_ps_x1 CLK GATE VGND VNB VPB VPWR GCLK
*.PININFO CLK:I GATE:I VGND:I VNB:I VPB:I VPWR:I GCLK:O

* XPi: half A of PC
XPi ckb_pc CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* XPj: half B of PC
XPj ckb CLK ckb_pc VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* XNi: half A of NC
XNi ckb_nc CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNj: half B of NC
XNj ckb CLK ckb_nc VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XPm: half A of P3
XPm a_3 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* XPn: half B of P3
XPn a GATE a_3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* XPo: half A of P4
XPo m_p4 CLK a VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* XPp: half B of P4
XPp m CLK m_p4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* XNr: half A of N4
XNr m_n4 ckb b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNq: half B of N4
XNq m ckb m_n4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNn: half A of N3
XNn b_3 GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNm: half B of N3
XNm b GATE b_3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XPk: half A of P5
XPk mb_p5 m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XPl: half B of P5
XPl mb m mb_p5 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XNk: half A of N5
XNk mb_n5 m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNl: half B of N5
XNl mb m mb_n5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XPc: half A of P6
XPc c_6 mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XPd: half B of P6
XPd c mb c_6 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XPr: half A of P7
XPr m_p7 ckb c VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XPq: half B of P7
XPq m ckb m_p7 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XNo: half A of N7
XNo m_n7 CLK e VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNp: half B of N7
XNp m CLK m_n7 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNc: half A of N6
XNc e_6 mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNd: half B of N6
XNd e mb e_6 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XPe: half A of PA
XPe gb_pa CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XPf: half B of PA
XPf gb CLK gb_pa VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XPh: half A of PB
XPh gb_b mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XPg: half B of PB
XPg gb mb gb_b VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XNf: half A of NA
XNf gb_na CLK f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNe: half B of NA
XNe gb CLK gb_na VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNh: half A of NB
XNh f_b mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNg: half B of NB
XNg f mb f_b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XPb: half A of PG1
XPb GCLK_pg1 gb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* XPa: half B of PG1
XPa GCLK gb GCLK_pg1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* XNb: half A of NG1
XNb GCLK_ng1 gb VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
* XNa: half B of NG1
XNa GCLK gb GCLK_ng1 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ENDS
