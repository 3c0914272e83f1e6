* order_a.spice with one coupling capacitance changed: a different circuit
.subckt cell A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
R0 A A.n1 12.5
C0 Y VGND 0.52f
C1 A Y 0.12f
C2 A.n1 VPWR 0
.ends
