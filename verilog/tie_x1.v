`timescale 1ns / 1ps
`celldefine
`default_nettype none
// tie_x1: constant outputs, HI = 1 and LO = 0.
// Behavioural model, library independent. The library macro name (fira_hs333__tie_x1) is made from this
// file by verilog/mklib.py. Pin order as the CDL.
// Specify values are placeholders (marked PLACEHOLDER) until filled from the Liberty tables.
module tie_x1 (
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
`endif
    output wire HI,
    output wire LO
);
`ifdef USE_POWER_PINS
    wire awake = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    wire awake = 1'b1;
`endif
    assign HI = awake ? 1'b1 : 1'bx;
    assign LO = awake ? 1'b0 : 1'bx;
endmodule
`default_nettype wire
`endcelldefine
