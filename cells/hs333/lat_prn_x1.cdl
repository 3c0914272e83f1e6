* lat_prn_x1: D latch with asynchronous active-low reset: RESET_B=0 forces m=1, Q=0
* Hand schematic for the hs333 row (retargeted from hd272 by fira retarget): the same circuit and
* the same device sizes as cells/hd272/lat_prn_x1.cdl, which the designer keeps for hs333.
* Hand schematic, written from the circuit (not extracted).
.SUBCKT fira_hs333__lat_prn_x1 D GATE RESET_B VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I RESET_B:I VGND:I VNB:I VPB:I VPWR:I Q:O
XP1 gn GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 gp gn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 gp gn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 a D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP4 m gn a VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN4 m gp b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 b D r VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN5 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 c mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP7 m gp c VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN7 m gn e VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 e mb r VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNR r RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XPR m RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPQ1 Q m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNQ1 Q m VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ENDS
