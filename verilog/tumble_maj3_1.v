// ----------------------------------------------------------------------
// tumble_maj3_1.v        majority voter, model with delays
// ----------------------------------------------------------------------

// Written by the tumble characteriser (char/verilog.tcl) from the
// tumble_tt Liberty. Each delay is its table's value at an input
// slew of 0.0966 ns and a load of 0.0234 pF, rise first.

`timescale 1ns/1ps
`celldefine
module tumble_maj3_1 (X, A, B, C);

    output X;
    input  A, B, C;

    assign X = (A&B)|(A&C)|(B&C);

    specify
        (A => X) = (0.192, 0.208);
        (B => X) = (0.191, 0.205);
        (C => X) = (0.181, 0.195);
    endspecify

endmodule
`endcelldefine
