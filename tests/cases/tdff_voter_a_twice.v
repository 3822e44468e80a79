// ----------------------------------------------------------------------
// tdff_voter_a_twice.v   flip-flop model whose voter reads copy A twice
// ----------------------------------------------------------------------

`timescale 1ns/1ps
module tumble_tdff_1 (Q, CLK, D);

    output Q;
    input  CLK, D;

    reg    copy_a, copy_b, copy_c;

    always @(posedge CLK) begin
        copy_a <= D;
        copy_b <= D;
        copy_c <= D;
    end

    assign Q = (copy_a & copy_b) | (copy_a & copy_a) | (copy_b & copy_a);

endmodule
