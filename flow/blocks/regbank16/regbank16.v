// regbank16: a 16-bit clock-gated register bank (issue 8), latch-based.
//   clock domain clk:  16 one-bit registers r[i]; register i is clocked by its own clock gate
//                      (rb_cg_p: latch-based positive clock gate, clkgate_p) enabled by we[i], and is a
//                      master-slave pair: a negative latch (open while its gated clock is low) then a
//                      positive latch (open while it is high), i.e. it loads d[i] at a rising edge of clk
//                      when we[i] was 1 during the low phase before it, and holds otherwise.
//   clock domain clk2: a 16-bit shadow register s, loaded from r through one scan-enable clock gate
//                      (rb_cg_pse, clkgate_pse): loads when cap or se (scan/test mode forces the clock on).
// The clock gates are instantiated through the wrappers rb_cg_p and rb_cg_pse, which the platform's map
// file (map_hs333.v, map_sky130hs.v) binds to its library cell; the latches are behavioural and mapped by
// yosys (the platform's latch map); inverters, buffers and ties come from abc and hilomap.
module regbank16 (
    input  wire        clk,
    input  wire        clk2,
    input  wire [15:0] we,
    input  wire [15:0] d,
    input  wire        cap,
    input  wire        se,
    output wire [15:0] q,
    output wire [15:0] sq
);
    wire [15:0] gclk;
    reg  [15:0] m, r, sm, s;
    wire        gclk2;
    genvar i;
    generate
        for (i = 0; i < 16; i = i + 1) begin : g_reg
            rb_cg_p u_cg (.CLK(clk), .GATE(we[i]), .GCLK(gclk[i]));
            // master: open while gclk[i] is low
            always @* if (!gclk[i]) m[i] = d[i];
            // slave: open while gclk[i] is high
            always @* if (gclk[i]) r[i] = m[i];
        end
    endgenerate
    rb_cg_pse u_cg2 (.CLK(clk2), .GATE(cap), .SCE(se), .GCLK(gclk2));
    always @* if (!gclk2) sm = r;
    always @* if (gclk2) s = sm;
    assign q = r;
    assign sq = s;
endmodule
