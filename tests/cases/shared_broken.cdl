* shared_broken: AND2 = NAND2 on shared diffusion + inverter on its own diffusion (a break)
.SUBCKT shared_broken A B VGND VNB VPB VPWR X
XPA y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XPB y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XNA mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB y B mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI X y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XNI X y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
