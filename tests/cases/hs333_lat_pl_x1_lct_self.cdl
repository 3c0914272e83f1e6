* DAMAGED COPY for tests/retarget/proof_lector_lvs.sh: cells/hs333/lat_pl_x1.cdl with one leakage-control
* transistor's gate tied to its own source: XPk (the pfet LCT of the m -> mb stage) has gate mb_u, its own
* source, instead of mb_d, the source of its partner XNk.  LVS of the retargeted hs333 lat_pl_x1 against
* this schematic must FAIL.  Regenerate after a change of cells/hs333/lat_pl_x1.cdl:
*   sed 's/^XPk mb mb_d mb_u VPB/XPk mb mb_u mb_u VPB/' cells/hs333/lat_pl_x1.cdl  (plus this header)
.SUBCKT fira_hs333__lat_pl_x1 D GATE VGND VNB VPB VPWR Q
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
XPk mb mb_u mb_u VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XNk mb mb_u mb_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPl Q m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNl Q m VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ENDS
