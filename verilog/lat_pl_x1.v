`timescale 1ns / 1ps
`celldefine
`default_nettype none
// lat_pl_x1: D latch, transparent while GATE=1, Q = D (LECTOR version of lat_p_x1; same function).
// Behavioural model, library independent. The library macro name (fira_hd272__lat_pl_x1,
// fira_hs333__lat_pl_x1) is made from this file by verilog/mklib.py. Pin order as the CDL.
// Specify values are placeholders (marked PLACEHOLDER) until filled from the Liberty tables.
module lat_pl_x1 (
    input  wire D,
    input  wire GATE,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
`endif
    output wire Q
);
`ifdef USE_POWER_PINS
    wire awake = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    wire awake = 1'b1;
`endif
    reg  notifier;   // toggled by a timing-check violation: state becomes unknown
    reg  q;         // latch state
    always @(D or GATE)
        if (GATE === 1'b1) q <= D;
        else if (GATE !== 1'b0 && q !== D) q <= 1'bx;
    always @(notifier) q <= 1'bx;
    wire q_pg = awake ? q : 1'bx;
    buf b_q (Q, q_pg);

    specify
        // PLACEHOLDER values (ns)
        specparam tpd_D_Q_rise = 0.100;
        specparam tpd_D_Q_fall = 0.100;
        specparam tpd_GATE_Q_rise = 0.100;
        specparam tpd_GATE_Q_fall = 0.100;
        specparam tsu_D_rise = 0.000;
        specparam tsu_D_fall = 0.000;
        specparam th_D_rise = 0.000;
        specparam th_D_fall = 0.000;
        specparam tw_GATE_open = 0.000;
        (D => Q) = (tpd_D_Q_rise, tpd_D_Q_fall);
        (posedge GATE => (Q +: D)) = (tpd_GATE_Q_rise, tpd_GATE_Q_fall);
        $setuphold(negedge GATE &&& awake, posedge D, tsu_D_rise, th_D_rise, notifier);
        $setuphold(negedge GATE &&& awake, negedge D, tsu_D_fall, th_D_fall, notifier);
        $width(posedge GATE &&& awake, tw_GATE_open, 0, notifier);
    endspecify
endmodule
`default_nettype wire
`endcelldefine
