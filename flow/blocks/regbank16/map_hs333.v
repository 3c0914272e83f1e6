// regbank16's clock-gate wrappers bound to the hs333 library (read by yosys after the RTL; flattened away)
module rb_cg_p (input CLK, input GATE, output GCLK);
    fira_hs333__clkgate_p_x1 u (.CLK(CLK), .GATE(GATE), .GCLK(GCLK));
endmodule
module rb_cg_pse (input CLK, input GATE, input SCE, output GCLK);
    fira_hs333__clkgate_pse_x1 u (.CLK(CLK), .GATE(GATE), .SCE(SCE), .GCLK(GCLK));
endmodule
