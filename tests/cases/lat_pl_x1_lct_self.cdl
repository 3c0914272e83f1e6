* DAMAGED COPY for tests/proof_lector_lvs.sh (issue 3): cells/hd272/lat_pl_x1.cdl with one leakage-control
* transistor's gate tied to its own source: XPk (the pfet LCT of the m -> mb stage) has gate mb_u, its own
* source, instead of mb_d, the source of its partner XNk.  LVS of the drawn lat_pl_x1 against this
* schematic must FAIL.  Regenerate after a change of lat_pl_x1.cdl:
*   sed 's/^XPk mb mb_d mb_u VPB/XPk mb mb_u mb_u VPB/' cells/hd272/lat_pl_x1.cdl  (plus this header)
* lat_pl_x1: D latch, transparent while GATE=1, Q=D; LECTOR version of lat_p_x1
* Hand schematic, written from the circuit (not extracted).
* LECTOR: each inverting stage inside the cell (GATE->gn, gn->gp, the m stage, m->mb) gets two leakage-control transistors (LCTs) in
* series between its pull-up and its pull-down network: a pfet_01v8_hvt LCT next to the pull-up, between
* <out>_u and the stage output, and an nfet_01v8 LCT next to the pull-down, between the output and <out>_d.
* The gate of each LCT is tied to the source of the other: pfet LCT gate = <out>_d (source of the nfet
* LCT), nfet LCT gate = <out>_u (source of the pfet LCT).  The m stage is the latch's inverting 2:1 mux (D path open
* while GATE=1, feedback mb -> m holding while GATE=0); its two pull-up paths meet at m_u and its two
* pull-down paths at m_d, and one LCT pair sits between them.
* With the output low, <out>_d is at 0 and the pfet LCT conducts, so <out>_u falls to about |Vtp| and the
* off pull-up no longer has the full supply between gate and drain (the gate-induced drain leakage of an
* off pfet_01v8_hvt with 1.8 V between gate and drain, about 2.2 pA per 0.42 um at tt, is the largest
* leakage of the plain cell); with the output high the off pull-down sees a reduced drain voltage the same
* way.
* The output stage has no LCTs: a LECTOR stage's rising output stops near VDD-|Vtp| of the pfet_01v8_hvt
* LCT (1.05 V 2 ns after the edge, 1.12 V after 4 ns, at tt_025C_1v80 with 5 fF) and then rises only in
* subthreshold, so the output would not reach a valid high level within a clock phase.
* Sizes: network devices keep the plain cell's sizes; nfet LCTs are 0.42 um, pfet LCTs 0.60 um, and the
* m stage's LCT pair has two fingers (pfet 2 x 0.60 um, nfet 2 x 0.42 um).  A rising LECTOR output passes
* the pfet LCT only while that LCT is well on, and the m stage climbs from a half-supply plateau at
* ss_100C_1v60.  Measured on the hand CDL of lat_pl_x1 at ss with 5 fF on Q: with every LCT at 0.42 um Q
* fell 2.7 ns after D fell; with 0.64 um pfet LCTs (and a 0.84 um output nfet) Q was still at 0.44 V
* 1.9 ns after GATE opened; with the m stage's pfet LCT at 2 x 0.64 um it was at 0.03 V (2 x 0.5 um:
* 0.50 V).  Two fingers, not one 1.28 um pfet: a pfet over 0.71 um over an nfet on another gate leaves no
* room for two poly contacts between the rows.  Device names XP<c>/XN<c> pair the
* drawing's columns; the comment above each pair gives its role.
.SUBCKT fira_hd272__lat_pl_x1 D GATE VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I VGND:I VNB:I VPB:I VPWR:I Q:O
* GATE -> gn (P1/N1 of lat_p_x1): pull-up and pull-down (gate GATE)
XPa gn_u GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNa gn_d GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* GATE -> gn (P1/N1 of lat_p_x1): the LCT pair
XPb gn gn_d gn_u VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XNb gn gn_u gn_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* gn -> gp (P2/N2): pull-up and pull-down (gate gn)
XPc gp_u gn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNc gp_d gn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* gn -> gp (P2/N2): the LCT pair
XPd gp gp_d gp_u VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XNd gp gp_u gp_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* the m stage: D path clock pfet (gate gn) over feedback clock nfet (gate gn)
XPe m_u gn a VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNe m_d gn e VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* the m stage: the LCT pair, first finger
XPf m m_d m_u VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XNf m m_u m_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* the m stage: the LCT pair, second finger
XPm m m_d m_u VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XNm m m_u m_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* the m stage: feedback clock pfet (gate gp) over D path clock nfet (gate gp)
XPg m_u gp c VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNg m_d gp b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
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
