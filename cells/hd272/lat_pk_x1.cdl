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
* in char/leakage/lat_pk_x1.swing, checked by char/leakage/sleepy_keeper.py).  On the real rails (GATE=0
* is required during sleep): gn = !GATE (gn=1: only its nfet is off) and the SLEEP inverter.
* Gate-induced drain leakage (GIDL): at tt_025C_1v80 an off pfet_01v8_hvt with the full supply between
* gate and drain leaks 2.25 pA at w=0.42 l=0.15 (GIDL; channel leakage is ~1000x less), and such devices
* make ~97 % of lat_p_x1's standby current.  In sleep two of them are unavoidable here: the SLEEP
* inverter's pull-up (gate SLEEP=1, drain sb=0) and the footer keeper of the slept stage whose output is
* high (gate high, drain VGND).  Both are long-channel: w=0.42 l=0.8 leaks 0.66 pA (tt) and 0.15 pA (ss).
* The l was measured (ngspice .op, GIDL of one device per w/l, both corners): l=0.5 leaks less at tt but
* its ss_100C_1v60 model bin stops ngspice (BSIM4 Pclm < 0); l=0.4 and l=0.6 have broken ss bins too.
* The header keepers (nfet_01v8) are l=0.8 as well: weak keepers, held at Vgs=0 by construction.
* An earlier SLEEP inverter with a series pfet gated by vgq made sb and vgq a loop with a second stable
* state (sb=0, vgq high while awake) that the .op found; a diode-connected nfet under the pull-up (sb
* clamped at VDD-Vtn) cut sleep leakage to 0.93 pA at tt but left the footers so weak at ss_100C_1v60
* that Q missed a 2 ns step after wake.  Both are gone.
* Device names XP<c>/XN<c> pair the drawing's columns (c = a..o); each device's role is on the comment
* line above it.  Every pair shares its gate: the keepers of one stage (a pfet on VGND and an nfet on
* VPWR, both gated by the stage output, both l=0.8) share a column, and the devices with no partner on
* their gate (the SLEEP inverter's pull-up, the m stage's header and the four footer nfets on sb) have
* columns of their own (plans.py 'alone'), so no column needs two poly contacts.
* Clocking: GATE drives the D path's clock nfet and the feedback's clock pfet directly, gn the other two
* (no gp buffer: a buffered gp would be a low node on an off pfet's drain throughout sleep).
.SUBCKT fira_hd272__lat_pk_x1 D GATE SLEEP VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I SLEEP:I VGND:I VNB:I VPB:I VPWR:I Q:O
* SLEEP -> sb
* XPj: SLEEP inverter, pull-up (gate SLEEP)
XPj sb SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
* XNg: SLEEP inverter, pull-down
XNg sb SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* GATE -> gn
* XPa: gn = !GATE, pull-up
XPa gn GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XNa: gn = !GATE, pull-down
XNa gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* D -> m, clocked (open while GATE=1), on vp1 / vg1 (the m stage)
* XPb: m stage, D path, clock pfet (gate gn)
XPb a gn vp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XPc: m stage, D path, data pfet
XPc m D a VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XNc: m stage, D path, data nfet
XNc m D b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNe: m stage, D path, clock nfet (gate GATE)
XNe b GATE vg1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Q -> m, clocked feedback (holds while GATE=0), on vp1 / vg1
* XPd: m stage, feedback, data pfet (gate Q)
XPd c Q vp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XPe: m stage, feedback, clock pfet (gate GATE)
XPe m GATE c VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XNb: m stage, feedback, clock nfet (gate gn)
XNb m gn e VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNd: m stage, feedback, data nfet (gate Q)
XNd e Q vg1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* the m stage's header (sleep pfet, nfet keeper) and footer (two sleep nfets, pfet keeper)
* XPk: m stage header: sleep pfet
XPk vp1 SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XNh: m stage header: nfet keeper (gate m)
XNh VPWR m vp1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.8
* XNl: m stage footer: upper sleep nfet
XNl vg1 sb f1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNm: m stage footer: lower sleep nfet
XNm f1 sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XPh: m stage footer: pfet keeper (gate m)
XPh VGND m vg1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
* m -> Q, on vpq / vgq
* XPf: Q stage pull-up
XPf Q m vpq VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* XNf: Q stage pull-down
XNf Q m vgq VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
* its header and footer (keepers gated by Q)
* XPg: Q stage header: sleep pfet
XPg vpq SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* XNi: Q stage header: nfet keeper (gate Q)
XNi VPWR Q vpq VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.8
* XNo: Q stage footer: upper sleep nfet
XNo vgq sb fq VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNn: Q stage footer: lower sleep nfet
XNn fq sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XPi: Q stage footer: pfet keeper (gate Q)
XPi VGND Q vgq VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
.ENDS
