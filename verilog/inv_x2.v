`timescale 1ns / 1ps
`celldefine
`default_nettype none
// inv_x2: inverter, Y = NOT A.
// Behavioural model, library independent. The library macro name (fira_hs333__inv_x2) is made from this
// file by verilog/mklib.py. Pin order as the CDL.
// Specify values are placeholders (marked PLACEHOLDER) until filled from the Liberty tables.
module inv_x2 (
    input  wire A,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
`endif
    output wire Y
);
`ifdef USE_POWER_PINS
    wire awake = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    wire awake = 1'b1;
`endif
    wire y_i;
    not g_inv (y_i, A);
    wire y_pg = awake ? y_i : 1'bx;
    buf b_y (Y, y_pg);

    specify
        // PLACEHOLDER values (ns)
        specparam tpd_A_Y_rise = 0.050;
        specparam tpd_A_Y_fall = 0.050;
        (A => Y) = (tpd_A_Y_rise, tpd_A_Y_fall);
    endspecify
endmodule
`default_nettype wire
`endcelldefine
