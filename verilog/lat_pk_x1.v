`timescale 1ns / 1ps
`celldefine
`default_nettype none
// lat_pk_x1: D latch, transparent while GATE=1, Q = D; sleepy keeper: with SLEEP=1 (GATE held at 0) the
// latch keeps its state at a reduced swing (see char/leakage/lat_pk_x1.swing), and Q is valid again after
// SLEEP falls.  GATE=1 during sleep is not supported (state unknown).
// Behavioural model, library independent. The library macro name (fira_hd272__lat_pk_x1,
// fira_hs333__lat_pk_x1) is made from this file by verilog/mklib.py. Pin order as the CDL.
// Specify values are placeholders (marked PLACEHOLDER) until filled from the Liberty tables.
module lat_pk_x1 (
    input  wire D,
    input  wire GATE,
    input  wire SLEEP,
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
    always @(D or GATE or SLEEP)
        if (GATE === 1'b0) ;                              // closed: holds, awake or asleep
        else if (GATE === 1'b1 && SLEEP === 1'b0) q <= D; // open and awake
        else if (SLEEP !== 1'b0 || q !== D) q <= 1'bx;    // open in sleep, or unknown GATE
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
        specparam tsu_GATE_SLEEP = 0.000;
        specparam trec_SLEEP_GATE = 0.000;
        (D => Q) = (tpd_D_Q_rise, tpd_D_Q_fall);
        (posedge GATE => (Q +: D)) = (tpd_GATE_Q_rise, tpd_GATE_Q_fall);
        $setuphold(negedge GATE &&& awake, posedge D, tsu_D_rise, th_D_rise, notifier);
        $setuphold(negedge GATE &&& awake, negedge D, tsu_D_fall, th_D_fall, notifier);
        $width(posedge GATE &&& awake, tw_GATE_open, 0, notifier);
        // GATE must be closed before SLEEP rises, and may open only after SLEEP has fallen
        $setup(negedge GATE, posedge SLEEP &&& awake, tsu_GATE_SLEEP, notifier);
        $recovery(negedge SLEEP &&& awake, posedge GATE, trec_SLEEP_GATE, notifier);
    endspecify
endmodule
`default_nettype wire
`endcelldefine
