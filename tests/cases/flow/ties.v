// ----------------------------------------------------------------------
// ties.v                one tie net on tumble and kit inputs
// ----------------------------------------------------------------------

module ties (
    input  clk,
    input  a,
    input  b,
    output x,
    output y,
    output q,
    output z
);

    wire one = 1'b1;

    tumble_tfilt_d1 filter (
        .A (one),
        .X (x)
    );

    tumble_maj3_1 vote (
        .A (a),
        .B (one),
        .C (b),
        .X (y)
    );

    tumble_tdfr_1 flop (
        .CLK (clk),
        .D   (a),
        .RN  (one),
        .Q   (q)
    );

    sg13g2_nand2_1 gate (
        .A (a),
        .B (one),
        .Y (z)
    );

endmodule
