// ----------------------------------------------------------------------
//  cells_clkgate.v         Clock-gate map of the project's blocks
// ----------------------------------------------------------------------

// The kit's gate stands in until oc_icgp_1 is drawn. Without
// OPENROAD_CLKGATE the flow infers no gate and the clock passes.
module OPENROAD_CLKGATE (CK, E, GCK);
    input  CK;
    input  E;
    output GCK;

`ifdef OPENROAD_CLKGATE
    sg13g2_lgcp_1 latch (.CLK(CK), .GATE(E), .GCLK(GCK));
`else
    assign GCK = CK;
`endif
endmodule
