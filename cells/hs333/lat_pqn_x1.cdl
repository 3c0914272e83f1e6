* lat_pqn_x1: D latch with Q and Q_N, transparent while GATE=1
* Hand schematic for the hs333 row (retargeted from hd272 by fira retarget): the same circuit and
* the same device sizes as cells/hd272/lat_pqn_x1.cdl, which the designer keeps for hs333.
* Hand schematic, written from the circuit (not extracted).
.SUBCKT fira_hs333__lat_pqn_x1 D GATE VGND VNB VPB VPWR Q Q_N
*.PININFO D:I GATE:I VGND:I VNB:I VPB:I VPWR:I Q:O Q_N:O
XP1 gn GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 gp gn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 gp gn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 a D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP4 m gn a VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN4 m gp b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 b D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN5 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 c mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP7 m gp c VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN7 m gn e VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 e mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPQ1 Q m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNQ1 Q m VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XPQN1 Q_N mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNQN1 Q_N mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ENDS
