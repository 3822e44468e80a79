// ----------------------------------------------------------------------
// tumble_tdff_1.v        triple flip-flop with voter, model with delays
// ----------------------------------------------------------------------

// Written by the tumble characteriser (char/verilog.tcl) from the
// tumble_tt Liberty. The clock-to-Q delay is its table's value at a
// CLK slew of 0.0966 ns and a load of 0.0234 pF, rise first. Setup,
// hold and pulse widths are the first point of their tables, the
// greater of the two D edges.

`timescale 1ns/1ps
`celldefine
module tumble_tdff_1 (Q, CLK, D);

    output Q;
    input  CLK, D;

    reg    copy_a, copy_b, copy_c;

    always @(posedge CLK) begin
        copy_a <= D;
        copy_b <= D;
        copy_c <= D;
    end

    assign Q = (copy_a & copy_b) | (copy_a & copy_c) | (copy_b & copy_c);

    specify
        (posedge CLK => (Q +: D)) = (0.345, 0.391);
        $setuphold(posedge CLK, D, 0.085, 0.012);
        $width(posedge CLK, 0.154);
        $width(negedge CLK, 0.179);
    endspecify

endmodule
`endcelldefine
