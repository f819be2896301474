// ----------------------------------------------------------------------
//  central.v               Central block: counter pair, latch register
// ----------------------------------------------------------------------

// The latch register is transparent while clk is high. The counters
// run on the opposite phase, each nibble from its own oc_clkinv_1, so
// their outputs change while the latches are closed.
module central (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       en,
    output wire [7:0] q
);
    wire [3:0] clk_n;
    wire [7:0] count_free;
    wire [7:0] count_gated;

    // Opposite phase
    genvar index;
    generate
        for (index = 0; index < 4; index = index + 1) begin : phase
            oc_clkinv_1 invert (.A(clk), .Y(clk_n[index]));
        end
    endgenerate

    // Counter pair
    nibble_counter free (
        .clk_low  (clk_n[0]),
        .clk_high (clk_n[1]),
        .rst_n    (rst_n),
        .en       (1'b1),
        .count    (count_free)
    );

    nibble_counter gated (
        .clk_low  (clk_n[2]),
        .clk_high (clk_n[3]),
        .rst_n    (rst_n),
        .en       (en),
        .count    (count_gated)
    );

    latch_register capture (
        .clk (clk),
        .d   (count_free ^ count_gated),
        .q   (q)
    );
endmodule

// Eight-bit counter whose two nibbles take separate clock nets of the
// same phase
module nibble_counter (
    input  wire       clk_low,
    input  wire       clk_high,
    input  wire       rst_n,
    input  wire       en,
    output wire [7:0] count
);
    reg [3:0] low;
    reg [3:0] high;

    always @(posedge clk_low or negedge rst_n)
        if (!rst_n)
            low <= 4'd0;
        else if (en)
            low <= low + 4'd1;

    always @(posedge clk_high or negedge rst_n)
        if (!rst_n)
            high <= 4'd0;
        else if (en && low == 4'hf)
            high <= high + 4'd1;

    assign count = {high, low};
endmodule

module latch_register (
    input  wire       clk,
    input  wire [7:0] d,
    output wire [7:0] q
);
    genvar index;
    generate
        for (index = 0; index < 8; index = index + 1) begin : slice
            oc_dlatp_1 store (.D(d[index]), .GATE(clk), .Q(q[index]));
        end
    endgenerate
endmodule
