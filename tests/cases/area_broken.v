// ----------------------------------------------------------------------
// area_broken.v          voter model that yosys cannot parse
// ----------------------------------------------------------------------

module tumble_maj3_1 (X, A, B, C);

    output X;
    input  A, B, C;

    assign X = (A & B) | (A & C) | (B & C)

endmodule
