* order_a.spice as another run of Magic writes it
.subckt cell A Y VPWR VGND
C7 VPWR A.n1 0
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C3 Y A 0.11f
R4 A.n1 A 12.5
C5 VGND Y 0.52f
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt
+ w=0.64 l=0.15
.ends
