* subcells: three case_inv uses: mirrored (m), rotated 90 degrees (r), upside down without parent labels (f)
.SUBCKT subcells A_m Y_m VGND_m VPWR_m VPB_m A_r Y_r VGND_r VPWR_r VPB_r VNB
XPm Y_m A_m VPWR_m VPB_m sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XNm Y_m A_m VGND_m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPr Y_r A_r VPWR_r VPB_r sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XNr Y_r A_r VGND_r VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPf fy fa fvpwr fvpb sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XNf fy fa fvgnd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
