* lat_pk_x1: hand schematic for the hs333 row (retargeted from hd272 by fira retarget).
* Written from cells/hd272/lat_pk_x1.cdl (its header explains the circuit); the designer keeps every hd272
* size on hs333 (21 devices, widths and lengths as drawn on hd272).
.SUBCKT fira_hs333__lat_pk_x1 D GATE SLEEP VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I SLEEP:I VGND:I VNB:I VPB:I VPWR:I Q:O
XPj sb SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
XNk sb SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPa gn GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNa gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPb a gn vp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPc m D a VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNc m D b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNe b GATE vg VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPd c Q vp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPe m GATE c VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNb m gn e VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNd e Q vg VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNg VPWR m vp VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.8
XNi vg sb f1 VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XNh f1 sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XPh VGND m vg VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
XPf Q m vp VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNf Q m vg VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XPg vp SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNj VPWR Q vp VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.8
XPi VGND Q vg VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
.ENDS
