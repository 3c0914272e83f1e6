* buf_x2: buffer, X = A; input inverter p 0.42 / n 0.42 um, output 2 finger(s) of p 1.0 / n 0.55 um
* Hand schematic, written from the circuit (not extracted).
* hs333 row cell, built by fira retarget --from hd272 --to hs333 from cells/hd272/buf_x2.mag; the sizes
* below are the ones the designer accepts for hs333 (the drawn source's).
.SUBCKT fira_hs333__buf_x2 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
XPA n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNA n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ENDS
