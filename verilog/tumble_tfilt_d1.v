// ----------------------------------------------------------------------
// tumble_tfilt_d1.v      transient filter, model with delays
// ----------------------------------------------------------------------

// Written by the tumble characteriser (char/verilog.tcl) from the
// tumble_tt Liberty. Each delay is its table's value at an input
// slew of 0.0966 ns and a load of 0.0234 pF, rise first.

`timescale 1ns/1ps
`celldefine
module tumble_tfilt_d1 (X, A);

    output X;
    input  A;

    assign X = A;

    specify
        (A => X) = (0.310, 0.318);
    endspecify

endmodule
`endcelldefine
