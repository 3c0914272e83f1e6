* lat_pk_x1: D latch, transparent while GATE=1, Q=D; sleepy keeper, holds Q through SLEEP=1
* Hand schematic, written from the circuit (not extracted).
* Sleep structure: a stage gets a header and a footer.  Header: sleep pfet_01v8_hvt (gate SLEEP) from
* VPWR to the stage's virtual supply vp<k>, with an nfet_01v8 keeper in parallel gated by the stage
* output.
* Footer: two nfet_01v8 sleep devices in series (gate sb = SLEEP complement, made in the cell) from the
* stage's virtual ground vg<k> to VGND, with a pfet_01v8_hvt keeper in parallel gated by the stage
* output.
* Which stages sleep: the two stages that hold the state and drive Q.  The m stage: the clocked D path
* and the clocked feedback path Q -> m, which both drive m, on one header/footer pair (vp1/vg1, keepers
* gated by m).  The output stage m -> Q on vpq/vgq, keepers gated by Q.  Q itself closes the storage loop
* (no separate m -> mb inverter), so exactly one slept stage has a high output in every held state: one
* footer keeper (gate high, drain at VGND) is off with the full gate-drain voltage, against two with a
* separate loop inverter.  The D path shares the m stage's rails: on the real rails its off clock nfet
* pulled a held m=1 down to about 0.77 V (the keeper, at Vgs=0 with its source at vp1, leaks less than
* that nfet).  In sleep each slept stage holds its output through its keepers at a reduced swing (stated
* in char/leakage/lat_pk_x1.swing, checked by tests/proof_sleepy_keeper.sh).  On the real rails (GATE=0
* is required during sleep): gn = !GATE (gn=1: only its nfet is off) and the SLEEP inverter.
* SLEEP inverter: a pfet on SLEEP and a series pfet above the nfet; the series pfet's gate is vgq, the
* output stage's virtual ground (0 V while awake, so sb swings fully; raised in sleep), which keeps sb=0
* off the drain of a pfet whose gate is at VPWR (gate-induced drain leakage of an off pfet_01v8_hvt with
* 1.8 V between gate and drain is about 2.2 pA per 0.42 um at tt, more than all the channel leakage of
* lat_p_x1).
* Device names XP<c>/XN<c> pair the drawing's columns (c = a..m, left to right); each device's role is on
* the comment line above it.  The pairing keeps a pfet whose diffusion is on VGND (the footer keepers)
* over an nfet on VGND, and an nfet on VPWR (the header keepers) under a pfet on VPWR.
* Clocking: GATE drives the D path's clock nfet and the feedback's clock pfet directly, gn the other two
* (no gp buffer: a buffered gp would be a low node on an off pfet's drain throughout sleep).
.SUBCKT fira_hd272__lat_pk_x1 D GATE SLEEP VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I SLEEP:I VGND:I VNB:I VPB:I VPWR:I Q:O
* SLEEP -> sb
* XPj: SLEEP inverter, pull-up (gate SLEEP)
XPj sb_u SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XPa: SLEEP inverter, series pull-up (gate vgq)
XPa sb vgq sb_u VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XNl: SLEEP inverter, pull-down
XNl sb SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* GATE -> gn
* XPk: gn = !GATE, pull-up
XPk gn GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XNk: gn = !GATE, pull-down
XNk gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* D -> m, clocked (open while GATE=1), on vp1 / vg1 (the m stage)
* XPe: m stage, D path, clock pfet (gate gn)
XPe a gn vp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XPf: m stage, D path, data pfet
XPf m D a VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XNf: m stage, D path, data nfet
XNf m D b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNg: m stage, D path, clock nfet (gate GATE)
XNg b GATE vg1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Q -> m, clocked feedback (holds while GATE=0), on vp1 / vg1
* XPh: m stage, feedback, data pfet (gate Q)
XPh c Q vp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XPg: m stage, feedback, clock pfet (gate GATE)
XPg m GATE c VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XNe: m stage, feedback, clock nfet (gate gn)
XNe m gn e VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNh: m stage, feedback, data nfet (gate Q)
XNh e Q vg1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* the m stage's header (sleep pfet, nfet keeper) and footer (two sleep nfets, pfet keeper)
* XPi: m stage header: sleep pfet
XPi vp1 SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XNi: m stage header: nfet keeper (gate m)
XNi VPWR m vp1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNa: m stage footer: upper sleep nfet
XNa vg1 sb f1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNc: m stage footer: lower sleep nfet
XNc f1 sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XPb: m stage footer: pfet keeper (gate m)
XPb VGND m vg1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* m -> Q, on vpq / vgq
* XPm: Q stage pull-up
XPm Q m vpq VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* XNm: Q stage pull-down
XNm Q m vgq VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
* its header and footer (keepers gated by Q)
* XPl: Q stage header: sleep pfet
XPl vpq SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* XNj: Q stage header: nfet keeper (gate Q)
XNj VPWR Q vpq VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNd: Q stage footer: upper sleep nfet
XNd vgq sb fq VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNb: Q stage footer: lower sleep nfet
XNb fq sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XPc: Q stage footer: pfet keeper (gate Q)
XPc VGND Q vgq VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
