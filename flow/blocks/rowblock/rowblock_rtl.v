// rowblock, RTL for yosys (flow/scripts/synth.tcl to lib/hs333 only; mk/rowblock.mk): the same function as
// the hand structural rowblock.v, which stays as the reference. What each cell comes from:
//   clock gates      instantiated (clkgate_p_x1, clkgate_pse_x1, clkgate_n_x1: no yosys cell maps to them)
//   latches          behavioural, mapped by the platform's latch map (flow/platforms/hs333/cells_latch_hs333.v):
//                    lat_n_x1 and lat_p_x1 ($_DLATCH_N_, $_DLATCH_P_), lat_prn_x1 ($_DLATCH_PN0_)
//   lat_pqn_x1, lat_p_x2   instantiated (yosys has no latch with both outputs, and picks no drive strength)
//   inverters        from abc -liberty (the NOTs below)
//   tie              from hilomap (the constant 1 on lat_p_x2's GATE, the constant output q[5])
//   buf_x1/x2/x4, inv_x2/x4   instantiated with keep: abc drops buffers and sizes no driver, and the block
//                    has no load that would make OpenROAD's repair pick them
module rowblock (
    input  wire clk,
    input  wire en,
    input  wire se,
    input  wire rst_n,
    input  wire [3:0] d,
    output wire [6:0] q
);
    wire clk_buf, gclk0, gclk1, gclk2, q2, q2n, q3, n0, n1;
    reg  m0, q0, q1;
    (* keep *) fira_hs333__buf_x4 u_b4 (.A(clk), .X(clk_buf));
    fira_hs333__clkgate_p_x1 u_cg0 (.CLK(clk_buf), .GATE(en), .GCLK(gclk0));
    fira_hs333__clkgate_pse_x1 u_cg1 (.CLK(clk_buf), .GATE(en), .SCE(se), .GCLK(gclk1));
    fira_hs333__clkgate_n_x1 u_cg2 (.CLK(~clk), .GATE(en), .GCLK(gclk2));
    // a master-slave register on gclk0: lat_n then lat_p
    always @* if (!gclk0) m0 = d[0];
    always @* if (gclk0) q0 = m0;
    // a latch with active-low reset on gclk1
    always @* if (!rst_n) q1 = 1'b0; else if (gclk1) q1 = d[1];
    fira_hs333__lat_pqn_x1 u_l2 (.D(d[2]), .GATE(gclk2), .Q(q2), .Q_N(q2n));
    fira_hs333__lat_p_x2 u_l3 (.D(d[3]), .GATE(1'b1), .Q(q3));
    (* keep *) fira_hs333__inv_x2 u_i2 (.A(q0), .Y(n0));
    (* keep *) fira_hs333__inv_x4 u_i4 (.A(n0), .Y(q[0]));
    (* keep *) fira_hs333__buf_x1 u_bo1 (.A(q1), .X(q[1]));
    (* keep *) fira_hs333__buf_x2 u_bo2 (.A(q2), .X(q[2]));
    (* keep *) fira_hs333__buf_x1 u_bo3 (.A(q2n), .X(q[3]));
    (* keep *) fira_hs333__buf_x2 u_bo4 (.A(q3), .X(q[4]));
    assign q[5] = 1'b1;
    (* keep *) fira_hs333__buf_x1 u_bo6 (.A(gclk2), .X(n1));
    assign q[6] = ~n1;
endmodule
