* lat_ps_x1: hand schematic for the hs333 row (retargeted from hd272 by fira retarget, which takes these
* sizes: src/cli/cmd_retarget.cpp resize()).  Written from cells/hd272/lat_ps_x1.cdl (its header explains
* the circuit).  Sizes accepted on hs333: the m stage's stacks and the Q pull-down are wider than on hd272
* (XNa XNb XNg XNh 0.42 -> 0.6, XPa XPb XPe XPf 0.64 -> 0.84, XNc XNd 0.55 -> 0.75): with the hd272 sizes
* the extracted hs333 cell reached only 1.12 V (Q rising) 2 ns after GATE opened at ss_100C_1v60, below the
* 80 % level of the sign-off simulation (the hand CDL reaches 1.6 V; the wiring's R and C cost it); with
* these sizes it reaches 1.42 V (hd272: 1.41 V).  Every other device keeps its hd272 size.
.SUBCKT fira_hs333__lat_ps_x1 D GATE VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I VGND:I VNB:I VPB:I VPWR:I Q:O
XPj gn_p1 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPi gn GATE gn_p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNi gn GATE gn_n1 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XNj gn_n1 GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XPo gp_p2 gn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPp gp gn gp_p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNp gp gn gp_n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNo gp_n2 gn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPb a_p3 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XPa a D a_p3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XPe m_p4 gn a VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XPf m gn m_p4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XNg m gp m_n4 VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XNh m_n4 gp b VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XNa b D b_n3 VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XNb b_n3 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XPn mb_p5 m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPm mb m mb_p5 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNm mb m mb_n5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNn mb_n5 m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPk c_p6 mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPl c mb c_p6 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPh m_p7 gp c VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPg m gp m_p7 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNf m gn m_n7 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNe m_n7 gn e VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNl e mb e_n6 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNk e_n6 mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPc Q_pq1 m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPd Q m Q_pq1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNd Q m Q_nq1 VNB sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
XNc Q_nq1 m VGND VNB sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
.ENDS
