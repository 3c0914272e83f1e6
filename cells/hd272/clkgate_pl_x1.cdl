* clkgate_pl_x1: latch-based positive clock gate, GCLK = CLK AND latched GATE; LECTOR version of clkgate_p_x1
* Hand schematic, written from the circuit (not extracted).
* LECTOR: each inverting stage inside the cell (CLK->ckb, clocked GATE->m, m->mb, clocked feedback mb->m,
* NAND(CLK, mb)->gb) gets two leakage-control transistors in series between its pull-up and its pull-down
* network: a pfet_01v8_hvt LCT next to the pull-up (between <out>_u and the output) and an nfet_01v8 LCT next
* to the pull-down (between the output and <out>_d); the gate of each is tied to the source of the other
* (pfet LCT gate = <out>_d, nfet LCT gate = <out>_u).  With the output low, <out>_d is at 0, the pfet LCT conducts
* and <out>_u falls to about |Vtp|, so the off pull-up no longer has the full supply between gate and
* drain (its gate-induced drain leakage, the largest leakage of clkgate_p_x1 at tt, drops ~100x); with the
* output high the off pull-down sees a reduced drain voltage the same way.
* The output stage gb -> GCLK has no LCTs: a LECTOR stage's rising output stops near VDD-|Vtp| of the
* pfet_01v8_hvt LCT (about 1.05-1.1 V at tt_025C_1v80) and then rises only in subthreshold, so GCLK would
* not reach a valid high level within a clock phase.  Network devices keep clkgate_p_x1's sizes; LCTs are
* 0.42 um.  Device names XP<c>/XN<c> pair the drawing's columns (c = a..n, left to right); the comment
* above each line gives its role.
.SUBCKT fira_hd272__clkgate_pl_x1 CLK GATE VGND VNB VPB VPWR GCLK
*.PININFO CLK:I GATE:I VGND:I VNB:I VPB:I VPWR:I GCLK:O
* CLK -> ckb
* XPg: CLK->ckb pull-up (PC of clkgate_p_x1)
XPg ckb_u CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* XPd: CLK->ckb pfet LCT
XPd ckb ckb_d ckb_u VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XNn: CLK->ckb nfet LCT
XNn ckb ckb_u ckb_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNm: CLK->ckb pull-down (NC of clkgate_p_x1)
XNm ckb_d CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* GATE -> m, clocked (open while CLK=0)
* XPl: D stage data pfet (gate GATE) (P3 of clkgate_p_x1)
XPl a GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XPm: D stage clock pfet (gate CLK) (P4 of clkgate_p_x1)
XPm m_u CLK a VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XPn: D stage pfet LCT
XPn m m_d m_u VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XNe: D stage nfet LCT
XNe m m_u m_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNf: D stage clock nfet (gate ckb) (N4 of clkgate_p_x1)
XNf m_d ckb b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNl: D stage data nfet (gate GATE) (N3 of clkgate_p_x1)
XNl b GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* m -> mb
* XPb: m->mb pull-up (P5 of clkgate_p_x1)
XPb mb_u m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XPc: m->mb pfet LCT
XPc mb mb_d mb_u VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XNc: m->mb nfet LCT
XNc mb mb_u mb_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNb: m->mb pull-down (N5 of clkgate_p_x1)
XNb mb_d m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* mb -> m, clocked feedback (holds while CLK=1)
* XPk: feedback data pfet (gate mb) (P6 of clkgate_p_x1)
XPk c mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XPf: feedback clock pfet (gate ckb) (P7 of clkgate_p_x1)
XPf mf_u ckb c VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XPe: feedback pfet LCT
XPe m mf_d mf_u VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XNd: feedback nfet LCT
XNd m mf_u mf_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNg: feedback clock nfet (gate CLK) (N7 of clkgate_p_x1)
XNg mf_d CLK e VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNh: feedback data nfet (gate mb) (N6 of clkgate_p_x1)
XNh e mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* gb = NAND(CLK, mb)
* XPj: NAND pull-up (gate CLK) (PA of clkgate_p_x1)
XPj gb_u CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XPh: NAND pull-up (gate mb) (PB of clkgate_p_x1)
XPh gb_u mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XPi: NAND pfet LCT
XPi gb gb_d gb_u VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XNi: NAND nfet LCT
XNi gb gb_u gb_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNj: NAND pull-down (gate CLK) (NA of clkgate_p_x1)
XNj gb_d CLK f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNk: NAND pull-down (gate mb) (NB of clkgate_p_x1)
XNk f mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* gb -> GCLK (no LCTs, see above)
* XPa: GCLK pull-up (PG1 of clkgate_p_x1)
XPa GCLK gb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* XNa: GCLK pull-down (NG1 of clkgate_p_x1)
XNa GCLK gb VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ENDS
