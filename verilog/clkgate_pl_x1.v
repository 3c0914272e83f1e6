`timescale 1ns / 1ps
`celldefine
`default_nettype none
// clkgate_pl_x1: positive clock gate (LECTOR version of clkgate_p_x1; same function): enable latch
// transparent while CLK=0, GCLK = CLK AND latched GATE.
// Behavioural model, library independent. The library macro name (fira_hd272__clkgate_pl_x1,
// fira_hs333__clkgate_pl_x1) is made from this file by verilog/mklib.py. Pin order as the CDL.
// Specify values are placeholders (marked PLACEHOLDER) until filled from the Liberty tables.
module clkgate_pl_x1 (
    input  wire CLK,
    input  wire GATE,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
`endif
    output wire GCLK
);
`ifdef USE_POWER_PINS
    wire awake = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    wire awake = 1'b1;
`endif
    reg  notifier;   // toggled by a timing-check violation: state becomes unknown
    wire gclk_i;
    reg  en;        // enable latch state
    wire en_d = GATE;
    always @(CLK or en_d)
        if (CLK === 1'b0) en <= en_d;
        else if (CLK !== 1'b1 && en !== en_d) en <= 1'bx;
    always @(notifier) en <= 1'bx;
    and g_and (gclk_i, CLK, en);      // GCLK = CLK AND latched enable
    wire gclk_pg = awake ? gclk_i : 1'bx;
    buf b_gclk (GCLK, gclk_pg);

    specify
        // PLACEHOLDER values (ns)
        specparam tpd_CLK_GCLK_rise = 0.100;
        specparam tpd_CLK_GCLK_fall = 0.100;
        specparam tsu_GATE_rise = 0.000;
        specparam tsu_GATE_fall = 0.000;
        specparam th_GATE_rise = 0.000;
        specparam th_GATE_fall = 0.000;
        specparam tw_CLK_high = 0.000;
        specparam tw_CLK_low = 0.000;
        (CLK => GCLK) = (tpd_CLK_GCLK_rise, tpd_CLK_GCLK_fall);
        $setuphold(posedge CLK &&& awake, posedge GATE, tsu_GATE_rise, th_GATE_rise, notifier);
        $setuphold(posedge CLK &&& awake, negedge GATE, tsu_GATE_fall, th_GATE_fall, notifier);
        $width(posedge CLK &&& awake, tw_CLK_high, 0, notifier);
        $width(negedge CLK &&& awake, tw_CLK_low, 0, notifier);
    endspecify
endmodule
`default_nettype wire
`endcelldefine
