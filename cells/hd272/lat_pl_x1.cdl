* lat_pl_x1: D latch, transparent while GATE=1, Q=D; LECTOR version of lat_p_x1
* Hand schematic, written from the circuit (not extracted).
* LECTOR: each inverting stage inside the cell (GATE->gn, gn->gp, clocked D->m, m->mb, clocked feedback
* mb->m) gets two leakage-control transistors in series between its pull-up and its pull-down network:
* XPLk (pfet_01v8_hvt) next to the pull-up, between <out>_u and the stage output, and XNLk (nfet_01v8)
* next to the pull-down, between the output and <out>_d.  The gate of each LCT is tied to
* the source of the other: XPLk gate = <out>_d (source of XNLk), XNLk gate = <out>_u (source of XPLk).
* With the output low, <out>_d is at 0 and XPLk conducts, so <out>_u falls to about |Vtp| and the off
* pull-up sees a reduced drain-gate voltage (less GIDL and DIBL); with the output high the same holds
* for the off pull-down through XNLk (the gate-induced drain leakage of an off pfet_01v8_hvt with the full
* supply between gate and drain, about 2.2 pA per 0.42 um at tt, is the largest leakage of lat_p_x1).
* The output stage m -> Q has no LCTs: a LECTOR stage's rising output stops near VDD-|Vtp| of the
* pfet_01v8_hvt LCT (Q measured at 1.05 V 2 ns after the edge, 1.12 V after 4 ns, at tt_025C_1v80 with
* 5 fF) and then rises only in subthreshold, so Q would never reach a valid high level in a clock phase.
* Network devices keep lat_p_x1's sizes; LCTs are 0.42 um.
.SUBCKT fira_hd272__lat_pl_x1 D GATE VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I VGND:I VNB:I VPB:I VPWR:I Q:O
* GATE -> gn
XP1 gn_u GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPL1 gn gn_d gn_u VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNL1 gn gn_u gn_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 gn_d GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* gn -> gp
XP2 gp_u gn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPL2 gp gp_d gp_u VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNL2 gp gp_u gp_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 gp_d gn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* D -> m, clocked (open while GATE=1)
XP3 a D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP4 m_u gn a VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPL4 m m_d m_u VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNL4 m m_u m_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 m_d gp b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 b D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* m -> mb
XP5 mb_u m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPL5 mb mb_d mb_u VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNL5 mb mb_u mb_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 mb_d m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* mb -> m, clocked feedback (holds while GATE=0)
XP6 c mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP7 mf_u gp c VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPL7 m mf_d mf_u VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNL7 m mf_u mf_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 mf_d gn e VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 e mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* m -> Q (no LCTs, see above)
XPQ1 Q m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNQ1 Q m VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ENDS
