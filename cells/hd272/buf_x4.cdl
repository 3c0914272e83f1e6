* buf_x4: buffer, X = A; input inverter p 1.0 / n 0.55 um, output 4 finger(s) of p 1.0 / n 0.55 um
* Hand schematic, written from the circuit (not extracted).
* Drawn source on the hd272 row of an hs333 row cell: fira retarget --from hd272 --to hs333 builds the
* hs333 cell from it (cells/hs333/<cell>.cdl states the sizes the hs333 cell keeps).
.SUBCKT fira_hd272__buf_x4 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
XPA n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNA n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XP4 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN4 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ENDS
