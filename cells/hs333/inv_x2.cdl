* inv_x2: inverter, Y = NOT A; 2 finger(s) of p 1.0 um / n 0.55 um
* Hand schematic, written from the circuit (not extracted).
* hs333 row cell, built by fira retarget --from hd272 --to hs333 from cells/hd272/inv_x2.mag; the sizes
* below are the ones the designer accepts for hs333 (the drawn source's).
.SUBCKT fira_hs333__inv_x2 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ENDS
