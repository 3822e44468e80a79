// ----------------------------------------------------------------------
// maj3_wrong.v           voter model with a wrong function
// ----------------------------------------------------------------------

`timescale 1ns/10ps
module tumble_maj3_1 (X, A, B, C);

    output X;
    input  A, B, C;

    assign X = A | B & C;

endmodule
