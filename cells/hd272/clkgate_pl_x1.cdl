* clkgate_pl_x1: latch-based positive clock gate, GCLK = CLK AND latched GATE; LECTOR version of clkgate_p_x1
* Hand schematic, written from the circuit (not extracted).
* LECTOR: an inverting stage with LCTs gets two leakage-control transistors in series between its pull-up
* and its pull-down network: a pfet_01v8_hvt LCT next to the pull-up, between <out>_u and the stage
* output, and an nfet_01v8 LCT next to the pull-down, between the output and <out>_d.  The gate of each
* LCT is tied to the source of the other: pfet LCT gate = <out>_d (source of the nfet LCT), nfet LCT gate
* = <out>_u (source of the pfet LCT).  The m stage is the enable latch's inverting 2:1 mux (GATE path open
* while CLK=0, feedback mb -> m holding while CLK=1); its pull-up paths meet at m_u, its pull-down paths at
* m_d, and one LCT pair sits between them.
* With the output low, <out>_d is at 0 and the pfet LCT conducts, so <out>_u falls to about |Vtp| and the
* off pull-up no longer has the full supply between gate and drain (the gate-induced drain leakage of an
* off pfet_01v8_hvt with 1.8 V between gate and drain, about 2.2 pA per 0.42 um at tt, is the largest
* leakage of the plain cell); with the output high the off pull-down sees a reduced drain voltage the same
* way.
* A LECTOR stage's rising output stops near VDD-|Vtp| of the pfet_01v8_hvt LCT (|Vtp| of the hvt pfet is
* above Vtn of the nfet LCT, so the nfet LCT does not keep the pfet LCT on) and then climbs in
* subthreshold: 1.25 V 2 ns after the edge and 1.52 V after 5 ns for a lone LECTOR inverter at
* ss_100C_1v60.  Such a high does not turn off a pfet in time, so stages whose output must turn a pfet
* off within a clock phase stay plain:
* - CLK -> ckb: ckb turns the feedback clock pfet off while the latch is open; with LCTs there the
*   extracted clkgate_pl_x1 did not take GATE=1 within a 2 ns low phase of CLK at ss_100C_1v60.  The
*   saving at tt was 41 % with them and is 25 % without them (hand CDL, worst state).
* - gb = NAND(CLK, mb) and the output stage gb -> GCLK: with LCTs in the NAND the extracted clkgate_pl_x1
*   left GCLK at 0.49 V 1.9 ns after CLK fell at ss_100C_1v60 (gb's slow high held the output pfet on).
* LCTs are in the m stage and m -> mb.
* Sizes: network devices keep the plain cell's sizes; nfet LCTs are 0.42 um, pfet LCTs 0.60 um, and the m stage's
* pfet LCT 1.0 um (with 0.64 um the hand CDL of an earlier LECTOR lat_pl_x1 had Q at 0.44 V 1.9 ns after
* GATE opened at ss with 5 fF; at 1.0 um 0.10 V); the m stage's two LCTs have columns of their own: a
* 1.0 um pfet over an nfet on another gate leaves no room for two poly contacts between the rows.
* 0.60 um, not 0.64, so that a poly route can leave the gate above the diffusion on the router's grid.
* Device names XP<c>/XN<c> pair the drawing's columns; the comment above each pair gives
* its role.
.SUBCKT fira_hd272__clkgate_pl_x1 CLK GATE VGND VNB VPB VPWR GCLK
*.PININFO CLK:I GATE:I VGND:I VNB:I VPB:I VPWR:I GCLK:O
* CLK -> ckb, no LCTs (PC/NC of clkgate_p_x1)
XPa ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XNa ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* the m stage: GATE path clock pfet (gate CLK) over feedback clock nfet (gate CLK)
XPe m_u CLK a VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNe m_d CLK e VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* the m stage: the LCT pair (each in a column of its own, plans.py)
XPf m m_d m_u VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNf m m_u m_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* the m stage: feedback clock pfet (gate ckb) over GATE path clock nfet (gate ckb)
XPg m_u ckb c VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNg m_d ckb b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* the m stage: GATE path data devices (gate GATE)
XPh a GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNh b GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* the m stage: feedback data devices (gate mb)
XPi c mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNi e mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* m -> mb (P5/N5): pull-up and pull-down (gate m)
XPj mb_u m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNj mb_d m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* m -> mb (P5/N5): the LCT pair
XPk mb mb_d mb_u VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XNk mb mb_u mb_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* gb = NAND(CLK, mb), no LCTs: pull-up PA over the series pull-down NA (gate CLK)
XPn gb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNn gb CLK f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* NAND: pull-up PB over the series pull-down NB (gate mb)
XPp gb mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNp f mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* gb -> GCLK, no LCTs (PG1/NG1)
XPq GCLK gb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNq GCLK gb VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ENDS
