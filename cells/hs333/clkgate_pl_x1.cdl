* clkgate_pl_x1: hand schematic for the hs333 row (retargeted from hd272 by fira retarget, which takes these
* sizes: src/cli/cmd_retarget.cpp resize()).  Written from cells/hd272/clkgate_pl_x1.cdl (its header
* explains the circuit).  Sizes accepted on hs333: the m stage's series pull-up and pull-down devices are
* wider than on hd272 (XPe XPh 0.42 -> 0.84, XNe XNh 0.42 -> 0.6): with the hd272 sizes the extracted hs333
* cell did not take enable 0 within the 2 ns CLK-low phase after power-up at ss_100C_1v60 (GCLK pulsed on
* the next CLK high).  Every other device keeps its hd272 size.
.SUBCKT fira_hs333__clkgate_pl_x1 CLK GATE VGND VNB VPB VPWR GCLK
*.PININFO CLK:I GATE:I VGND:I VNB:I VPB:I VPWR:I GCLK:O
XPa ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XNa ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPe m_u CLK a VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XNe m_d CLK e VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XPf m m_d m_u VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNf m m_u m_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPg m_u ckb c VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNg m_d ckb b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPh a GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XNh b GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XPi c mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNi e mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPj mb_u m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNj mb_d m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPk mb mb_d mb_u VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XNk mb mb_u mb_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPn gb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNn gb CLK f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPp gb mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNp f mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPq GCLK gb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNq GCLK gb VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ENDS
