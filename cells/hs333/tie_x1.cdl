* tie_x1: tie cell, HI = 1 and LO = 0 through devices (no gate on a rail)
* Hand schematic, written from the circuit (not extracted).
* hs333 row cell, built by fira retarget --from hd272 --to hs333 from cells/hd272/tie_x1.mag; the sizes
* below are the ones the designer accepts for hs333 (the drawn source's).
.SUBCKT fira_hs333__tie_x1 VGND VNB VPB VPWR HI LO
*.PININFO VGND:I VNB:I VPB:I VPWR:I HI:O LO:O
* HI: a pfet to VPWR whose gate is held low by a diode-connected nfet (node lo_g)
XPH HI lo_g VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XND lo_g lo_g VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* LO: an nfet to VGND whose gate is held high by a diode-connected pfet (node hi_g)
XPD hi_g hi_g VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNL LO hi_g VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
