// ----------------------------------------------------------------------
// tumble_maj3_1.v        majority voter, functional model
// ----------------------------------------------------------------------

`timescale 1ns/10ps
`celldefine
module tumble_maj3_1 (X, A, B, C);

    output X;
    input  A, B, C;

    wire   ab, ac, bc;

    and (ab, A, B);
    and (ac, A, C);
    and (bc, B, C);
    or  (X, ab, ac, bc);

endmodule
`endcelldefine
