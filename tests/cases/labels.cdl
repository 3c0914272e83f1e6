* labels: NAND2 with A on met1, B a point label on li1, Y on li1, rails on met1, "mid" named by a plain label
.SUBCKT labels A B VGND VNB VPB VPWR Y
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XNA mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB Y B mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
