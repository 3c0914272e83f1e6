* folded: inverter, pull-up 2 fingers of 0.84, pull-down 3 fingers of 0.42 (written with m=)
.SUBCKT folded A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 m=2
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=3
.ENDS
