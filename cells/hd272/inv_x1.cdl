* inv_x1: inverter, Y = NOT A; 1 finger(s) of p 1.0 um / n 0.55 um
* Hand schematic, written from the circuit (not extracted).
* Drawn source on the hd272 row of an hs333 row cell: fira retarget --from hd272 --to hs333 builds the
* hs333 cell from it (cells/hs333/<cell>.cdl states the sizes the hs333 cell keeps).
.SUBCKT fira_hd272__inv_x1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ENDS
