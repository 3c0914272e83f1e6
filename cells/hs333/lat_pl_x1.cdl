* lat_pl_x1: hand schematic for the hs333 row (retargeted from hd272 by fira retarget).
* Written from cells/hd272/lat_pl_x1.cdl (its header explains the circuit); the designer keeps every hd272
* size on hs333 (18 devices, widths and lengths as drawn on hd272).
.SUBCKT fira_hs333__lat_pl_x1 D GATE VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I VGND:I VNB:I VPB:I VPWR:I Q:O
XPa gn_u GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNa gn_d GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPb gn gn_d gn_u VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XNb gn gn_u gn_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPe m gn a VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNe m gn e VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPg m GATE c VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNg m GATE b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPh a D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNh b D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPi c mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNi e mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPj mb_u m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNj mb_d m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPk mb mb_d mb_u VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XNk mb mb_u mb_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPl Q m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNl Q m VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ENDS
