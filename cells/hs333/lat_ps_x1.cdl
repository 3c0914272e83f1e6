* lat_ps_x1: hand schematic for the hs333 row (retargeted from hd272 by fira retarget).
* Written from cells/hd272/lat_ps_x1.cdl (its header explains the circuit); the designer keeps every hd272
* size on hs333 (32 devices, widths and lengths as drawn on hd272).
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
XPb a_p3 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XPa a D a_p3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XPe m_p4 gn a VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XPf m gn m_p4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XNg m gp m_n4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNh m_n4 gp b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNa b D b_n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNb b_n3 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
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
XNd Q m Q_nq1 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XNc Q_nq1 m VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ENDS
