// ----------------------------------------------------------------------
//  cells_latch.v           Yosys latch map onto the project's latch
// ----------------------------------------------------------------------

module $_DLATCH_P_ (input E, input D, output Q);
    oc_dlatp_1 _TECHMAP_REPLACE_ (.D(D), .GATE(E), .Q(Q));
endmodule

// No negative latch is drawn yet, so the enable is inverted
module $_DLATCH_N_ (input E, input D, output Q);
    wire gate;
    oc_clkinv_1 invert (.A(E), .Y(gate));
    oc_dlatp_1 _TECHMAP_REPLACE_ (.D(D), .GATE(gate), .Q(Q));
endmodule
