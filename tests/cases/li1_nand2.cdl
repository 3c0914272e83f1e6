* li1_nand2: NAND2 drawn with the generic nmos/pmos device types, li1-only routing
.SUBCKT li1_nand2 A B VGND VNB VPB VPWR Y
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNA mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB Y B mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
