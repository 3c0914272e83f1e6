* ports_rlabel: inverter whose ports are rlabels (no flabel), VGND with two labels, Y a line label
.SUBCKT ports_rlabel Y A VGND VNB VPB VPWR
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
