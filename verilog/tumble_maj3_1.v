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
        (A => X) = (0.212, 0.235);
        (B => X) = (0.213, 0.236);
        (C => X) = (0.201, 0.223);
    endspecify

endmodule
`endcelldefine
