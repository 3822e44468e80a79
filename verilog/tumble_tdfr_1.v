// ----------------------------------------------------------------------
// tumble_tdfr_1.v        triple flip-flop with reset and voter, model with delays
// ----------------------------------------------------------------------

// Written by the tumble characteriser (char/verilog.tcl) from the
// tumble_tt Liberty. The clock-to-Q delay is its table's value at a
// CLK slew of 0.0966 ns and a load of 0.0234 pF, rise first. Setup,
// hold and pulse widths are the first point of their tables, the
// greater of the two D edges.
// The RN to Q delay is taken at the same point, and recovery,
// removal and the RN pulse are the first point of their tables.

`timescale 1ns/1ps
`celldefine
module tumble_tdfr_1 (Q, CLK, D, RN);

    output Q;
    input  CLK, D, RN;

    reg    copy_a, copy_b, copy_c;

    always @(posedge CLK or negedge RN) begin
        if (!RN) begin
            copy_a <= 1'b0;
            copy_b <= 1'b0;
            copy_c <= 1'b0;
        end else begin
            copy_a <= D;
            copy_b <= D;
            copy_c <= D;
        end
    end

    assign Q = (copy_a & copy_b) | (copy_a & copy_c) | (copy_b & copy_c);

    specify
        (posedge CLK => (Q +: D)) = (0.360, 0.404);
        (negedge RN => (Q : 1'b0)) = 0.480;
        $setuphold(posedge CLK, D, 0.104, 0.027);
        $width(posedge CLK, 0.161);
        $width(negedge CLK, 0.181);
        $recrem(posedge RN, posedge CLK, -0.104, 0.180);
        $width(negedge RN, 0.178);
    endspecify

endmodule
`endcelldefine
