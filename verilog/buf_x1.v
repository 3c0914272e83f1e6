`timescale 1ns / 1ps
`celldefine
`default_nettype none
// buf_x1: buffer, X = A.
// Behavioural model, library independent. The library macro name (fira_hs333__buf_x1) is made from this
// file by verilog/mklib.py. Pin order as the CDL.
// Specify values are placeholders (marked PLACEHOLDER) until filled from the Liberty tables.
module buf_x1 (
    input  wire A,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
`endif
    output wire X
);
`ifdef USE_POWER_PINS
    wire awake = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    wire awake = 1'b1;
`endif
    wire x_pg = awake ? A : 1'bx;
    buf b_x (X, x_pg);

    specify
        // PLACEHOLDER values (ns)
        specparam tpd_A_X_rise = 0.080;
        specparam tpd_A_X_fall = 0.080;
        (A => X) = (tpd_A_X_rise, tpd_A_X_fall);
    endspecify
endmodule
`default_nettype wire
`endcelldefine
