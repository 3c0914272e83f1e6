// Clock-gate mapping of the hs333 platform (CLKGATE_MAP_FILE): OpenROAD's clock gate as our clkgate_p_x1.
module OPENROAD_CLKGATE (CK, E, GCK);
  input CK;
  input E;
  output GCK;
`ifdef OPENROAD_CLKGATE
  fira_hs333__clkgate_p_x1 latch (.CLK(CK), .GATE(E), .GCLK(GCK));
`else
  assign GCK = CK;
`endif
endmodule
