// Yosys latch mapping of the hs333 platform (LATCH_MAP_FILE): our latches for yosys's internal cells.
module $_DLATCH_P_(input E, input D, output Q);
    fira_hs333__lat_p_x1 _TECHMAP_REPLACE_ (.D(D), .GATE(E), .Q(Q));
endmodule

module $_DLATCH_N_(input E, input D, output Q);
    fira_hs333__lat_n_x1 _TECHMAP_REPLACE_ (.D(D), .GATE_N(E), .Q(Q));
endmodule

// positive latch with active-low reset to 0 (yosys $_DLATCH_PN0_: enable high, reset low, reset value 0)
module $_DLATCH_PN0_(input E, input R, input D, output Q);
    fira_hs333__lat_prn_x1 _TECHMAP_REPLACE_ (.D(D), .GATE(E), .RESET_B(R), .Q(Q));
endmodule
