* lat_pk_x1: D latch, transparent while GATE=1, Q=D; sleepy keeper, holds Q through SLEEP=1
* Hand schematic, written from the circuit (not extracted).
* Sleep structure: the two stages that hold the state and drive Q (the m stage: the clocked D path and
* the clocked feedback path Q -> m; the output stage m -> Q) sit between a virtual supply vp and a
* virtual ground vg.  Header: a sleep pfet_01v8_hvt (gate SLEEP) from VPWR to vp, with two nfet_01v8
* keepers in parallel, one gated by each stage's output (m, Q).  Footer: two nfet_01v8 sleep devices in
* series (gate sb = SLEEP complement, made in the cell) from vg to VGND, with two pfet_01v8_hvt keepers in
* parallel, gated by m and by Q.  Q itself closes the storage loop (no separate m -> mb inverter), so in
* every held state one stage output is high and one low: the nfet keeper gated by the high output holds
* vp up for the stage whose pull-up is on, and the pfet keeper gated by the low output holds vg down for
* the stage whose pull-down is on.  (A header and footer per stage, as in an earlier version, leaked
* 1.37 pA asleep at tt against 1.43 pA shared, but needed 24 devices and eight rail nets that draw.py
* could not route; shared: 21.  The footer nfets are 0.6 um: at 0.55 um draw.py finds no poly route
* off their gate on its grid.)  In sleep each stage holds its output through the keepers at a reduced
* swing (stated in char/leakage/lat_pk_x1.swing, checked by char/leakage/sleepy_keeper.py).  On the real
* rails (GATE=0 is required during sleep): gn = !GATE (gn=1: only its nfet is off) and the SLEEP inverter.
* Gate-induced drain leakage (GIDL): at tt_025C_1v80 an off pfet_01v8_hvt with the full supply between
* gate and drain leaks 2.25 pA at w=0.42 l=0.15 (GIDL; channel leakage is ~1000x less), and such devices
* make ~97 % of lat_p_x1's standby current.  In sleep two of them are unavoidable here: the SLEEP
* inverter's pull-up (gate SLEEP=1, drain sb=0) and the footer keeper gated by the high stage output
* (gate high, drain VGND).  Both are long-channel: w=0.42 l=0.8 leaks 0.66 pA (tt) and 0.15 pA (ss).
* The l was measured (ngspice .op, GIDL of one device per w/l, both corners): l=0.5 leaks less at tt but
* its ss_100C_1v60 model bin stops ngspice (BSIM4 Pclm < 0); l=0.4 and l=0.6 have broken ss bins too.
* The header keepers (nfet_01v8) are l=0.8 as well: weak keepers, held at Vgs=0 by construction.
* An earlier SLEEP inverter with a series pfet gated by vgq made sb and vgq a loop with a second stable
* state (sb=0, vgq high while awake) that the .op found; a diode-connected nfet under the pull-up (sb
* clamped at VDD-Vtn) cut sleep leakage to 0.93 pA at tt but left the footers so weak at ss_100C_1v60
* that Q missed a 2 ns step after wake.  Both are gone.
* Device names XP<c>/XN<c> pair the drawing's columns (c = a..k); each device's role is on the comment
* line above it.  A keeper on the far rail (a pfet on VGND, an nfet on VPWR) reaches its rail through a
* met1 strap across the cell, so no column holds both: each pfet keeper sits over a footer nfet (a VGND
* slot over a VGND or sleep slot), each nfet keeper under a pfet on VPWR (the header, the SLEEP inverter's
* pull-up).  The SLEEP inverter's pull-down has a column of its own (plans.py 'alone').
* Clocking: GATE drives the D path's clock nfet and the feedback's clock pfet directly, gn the other two
* (no gp buffer: a buffered gp would be a low node on an off pfet's drain throughout sleep).
.SUBCKT fira_hd272__lat_pk_x1 D GATE SLEEP VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I SLEEP:I VGND:I VNB:I VPB:I VPWR:I Q:O
* SLEEP -> sb
* XPj: SLEEP inverter, pull-up (gate SLEEP)
XPj sb SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
* XNk: SLEEP inverter, pull-down
XNk sb SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* GATE -> gn
* XPa: gn = !GATE, pull-up
XPa gn GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XNa: gn = !GATE, pull-down
XNa gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* D -> m, clocked (open while GATE=1), on vp / vg (the m stage)
* XPb: m stage, D path, clock pfet (gate gn)
XPb a gn vp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XPc: m stage, D path, data pfet
XPc m D a VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XNc: m stage, D path, data nfet
XNc m D b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNe: m stage, D path, clock nfet (gate GATE)
XNe b GATE vg VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Q -> m, clocked feedback (holds while GATE=0), on vp / vg
* XPd: m stage, feedback, data pfet (gate Q)
XPd c Q vp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XPe: m stage, feedback, clock pfet (gate GATE)
XPe m GATE c VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XNb: m stage, feedback, clock nfet (gate gn)
XNb m gn e VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNd: m stage, feedback, data nfet (gate Q)
XNd e Q vg VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* the shared footer and the keepers gated by m
* XNg: header keeper gated by m
XNg VPWR m vp VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.8
* XNi: footer: upper sleep nfet (shared by both stages)
XNi vg sb f1 VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
* XNh: footer: lower sleep nfet
XNh f1 sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
* XPh: footer keeper gated by m
XPh VGND m vg VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
* m -> Q, on vp / vg
* XPf: Q stage pull-up
XPf Q m vp VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* XNf: Q stage pull-down
XNf Q m vg VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
* the shared header and the keepers gated by Q
* XPg: header: sleep pfet (shared by both stages)
XPg vp SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* XNj: header keeper gated by Q
XNj VPWR Q vp VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.8
* XPi: footer keeper gated by Q
XPi VGND Q vg VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
.ENDS
