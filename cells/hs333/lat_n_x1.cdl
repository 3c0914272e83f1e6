* lat_n_x1: D latch, transparent while GATE_N=0, Q=D
* Hand schematic for the hs333 row (retargeted from hd272 by fira retarget): the same circuit and
* the same device sizes as cells/hd272/lat_n_x1.cdl, which the designer keeps for hs333.
* Hand schematic, written from the circuit (not extracted).
.SUBCKT fira_hs333__lat_n_x1 D GATE_N VGND VNB VPB VPWR Q
*.PININFO D:I GATE_N:I VGND:I VNB:I VPB:I VPWR:I Q:O
XP1 gn GATE_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 gn GATE_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 gp gn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 gp gn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 a D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP4 m gp a VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN4 m gn b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 b D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN5 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 c mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP7 m gn c VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN7 m gp e VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 e mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPQ1 Q m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNQ1 Q m VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ENDS
