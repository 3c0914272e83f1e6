// rowblock: a test block of the hs333 row, written by hand (structural) until the hs333 Liberty exists
// for yosys: every row cell with logic and one cell of each latch and clock-gate family, placed and
// routed by flow/blocks/rowblock/pnr.tcl with the row's taps and fills.
module rowblock (
    input  wire clk,
    input  wire en,
    input  wire se,
    input  wire rst_n,
    input  wire [3:0] d,
    output wire [6:0] q
);
    wire hi, lo, clk_b, clk_buf, gclk0, gclk1, gclk2, m0, q0, q1, q2, q2n, q3, n0, n1, n2;
    fira_hs333__tie_x1 u_tie (.HI(hi), .LO(lo));
    fira_hs333__inv_x1 u_i1 (.A(clk), .Y(clk_b));
    fira_hs333__buf_x4 u_b4 (.A(clk), .X(clk_buf));
    fira_hs333__clkgate_p_x1 u_cg0 (.CLK(clk_buf), .GATE(en), .GCLK(gclk0));
    fira_hs333__clkgate_pse_x1 u_cg1 (.CLK(clk_buf), .GATE(en), .SCE(se), .GCLK(gclk1));
    fira_hs333__clkgate_n_x1 u_cg2 (.CLK(clk_b), .GATE(en), .GCLK(gclk2));
    // a master-slave register on gclk0: lat_n then lat_p
    fira_hs333__lat_n_x1 u_m0 (.D(d[0]), .GATE_N(gclk0), .Q(m0));
    fira_hs333__lat_p_x1 u_s0 (.D(m0), .GATE(gclk0), .Q(q0));
    fira_hs333__lat_prn_x1 u_l1 (.D(d[1]), .GATE(gclk1), .RESET_B(rst_n), .Q(q1));
    fira_hs333__lat_pqn_x1 u_l2 (.D(d[2]), .GATE(gclk2), .Q(q2), .Q_N(q2n));
    fira_hs333__lat_p_x2 u_l3 (.D(d[3]), .GATE(hi), .Q(q3));
    fira_hs333__inv_x2 u_i2 (.A(q0), .Y(n0));
    fira_hs333__inv_x4 u_i4 (.A(n0), .Y(q[0]));
    fira_hs333__buf_x1 u_bo1 (.A(q1), .X(q[1]));
    fira_hs333__buf_x2 u_bo2 (.A(q2), .X(q[2]));
    fira_hs333__buf_x1 u_bo3 (.A(q2n), .X(q[3]));
    fira_hs333__buf_x2 u_bo4 (.A(q3), .X(q[4]));
    fira_hs333__inv_x1 u_i5 (.A(lo), .Y(q[5]));
    fira_hs333__buf_x1 u_bo6 (.A(gclk2), .X(n1));
    fira_hs333__inv_x1 u_i6 (.A(n1), .Y(q[6]));
endmodule
