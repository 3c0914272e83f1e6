// regbank16's clock-gate wrappers bound to the kit's sky130_fd_sc_hs cells (the comparison run only)
module rb_cg_p (input CLK, input GATE, output GCLK);
    sky130_fd_sc_hs__dlclkp_1 u (.CLK(CLK), .GATE(GATE), .GCLK(GCLK));
endmodule
module rb_cg_pse (input CLK, input GATE, input SCE, output GCLK);
    sky130_fd_sc_hs__sdlclkp_1 u (.CLK(CLK), .GATE(GATE), .SCE(SCE), .GCLK(GCLK));
endmodule
