* DAMAGED COPY for tests/proof_lector_lvs.sh (issue 3): cells/hd272/lat_pl_x1.cdl with one leakage-control
* transistor's gate tied to its own source: XPk (the pfet LCT of the m -> mb stage) has gate mb_u, its own
* source, instead of mb_d, the source of its partner XNk.  LVS of the drawn lat_pl_x1 against this
* schematic must FAIL.  Regenerate after a change of lat_pl_x1.cdl:
*   sed 's/^XPk mb mb_d mb_u VPB/XPk mb mb_u mb_u VPB/' cells/hd272/lat_pl_x1.cdl  (plus this header)
* lat_pl_x1: D latch, transparent while GATE=1, Q=D; LECTOR version of lat_p_x1
* Hand schematic, written from the circuit (not extracted).
* LECTOR: an inverting stage with LCTs gets two leakage-control transistors in series between its pull-up
* and its pull-down network: a pfet_01v8_hvt LCT next to the pull-up, between <out>_u and the stage
* output, and an nfet_01v8 LCT next to the pull-down, between the output and <out>_d.  The gate of each
* LCT is tied to the source of the other: pfet LCT gate = <out>_d (source of the nfet LCT), nfet LCT gate
* = <out>_u (source of the pfet LCT).  The m stage is the latch's inverting 2:1 mux (D path open
* while GATE=1, feedback mb -> m holding while GATE=0); its pull-up paths meet at m_u, its pull-down paths at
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
* - no gp buffer: lat_p_x1's gp = !gn drives the feedback clock pfet, which must be off while the latch
*   is open; with LCTs in that stage the extracted lat_pl_x1 never opened through GATE at ss_100C_1v60
*   (Q stayed at 0 V with D=1), and a plain gp inverter leaks 2.2 pA in every closed state (its off pfet;
*   34 % saving in all).  GATE itself (full swing) drives the feedback clock pfet and the D path's clock
*   nfet, gn the other two, as in lat_pk_x1.  Cost: while gn rises after GATE falls, the D path's clock
*   pfet is still on: a hold time on D, which the characterization states.
* - the m stage: with its LCT pair (pfet LCT 1.0 um) the extracted lat_pl_x1 took 1.5 ns at tt_025C_1v80
*   and 2.4 ns at ss_100C_1v60 from GATE opening to Q falling with 5 fF (m charges the pull-down
*   network's node m_d through the pfet LCT, which turns off as m_d follows m), against 0.4 and 0.7 ns
*   for lat_p_x1, and missed the 2 ns steps of the sign-off simulation.  The saving at tt was 69 % with
*   it and is 57 % without it (hand CDL, worst state).
* - the output stage m -> Q (its pfet must be off when Q falls).
* LCTs are in GATE -> gn and m -> mb.
* Sizes: network devices keep the plain cell's sizes; nfet LCTs are 0.42 um, pfet LCTs 0.60 um.
* 0.60 um, not 0.64, so that a poly route can leave the gate above the diffusion on the router's grid.
* Device names XP<c>/XN<c> pair the drawing's columns; the comment above each pair gives
* its role.
.SUBCKT fira_hd272__lat_pl_x1 D GATE VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I VGND:I VNB:I VPB:I VPWR:I Q:O
* GATE -> gn (P1/N1 of lat_p_x1): pull-up and pull-down (gate GATE)
XPa gn_u GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNa gn_d GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* GATE -> gn (P1/N1 of lat_p_x1): the LCT pair
XPb gn gn_d gn_u VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XNb gn gn_u gn_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* the m stage, no LCTs: D path clock pfet (gate gn) over feedback clock nfet (gate gn)
XPe m gn a VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNe m gn e VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* the m stage: feedback clock pfet (gate GATE) over D path clock nfet (gate GATE)
XPg m GATE c VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNg m GATE b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* the m stage: D path data devices (gate D)
XPh a D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNh b D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* the m stage: feedback data devices (gate mb)
XPi c mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNi e mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* m -> mb (P5/N5): pull-up and pull-down (gate m)
XPj mb_u m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNj mb_d m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* m -> mb (P5/N5): the LCT pair
XPk mb mb_u mb_u VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XNk mb mb_u mb_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* m -> Q, no LCTs (PQ1/NQ1)
XPl Q m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNl Q m VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ENDS
