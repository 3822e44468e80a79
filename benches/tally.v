// ----------------------------------------------------------------------
// tally.v                tally reference for every voter model
// ----------------------------------------------------------------------

// CELL names the model under test; INVERTED selects a Y output and
// FLOP a flip-flop whose copies copy_a, copy_b and copy_c are forced.

`timescale 1ns/10ps

module tally_bench;

    reg  x1, x2, x3;
    wire z0, z1, z2, z3;
    wire out;
    wire expected;
    integer vector;
    integer mismatches;
    integer tally_faults;

    // Tally function, Introduction to LSI Systems, ch. 3, Combinational Logic
    assign z0 = ~x1 & ~x2 & ~x3;
    assign z1 = x1 & ~x2 & ~x3 | ~x1 & x2 & ~x3 | ~x1 & ~x2 & x3;
    assign z2 = x1 & x2 & ~x3 | x1 & ~x2 & x3 | ~x1 & x2 & x3;
    assign z3 = x1 & x2 & x3;

`ifdef INVERTED
    `CELL dut (.Y(out), .A(x1), .B(x2), .C(x3));
    assign expected = ~(z2 | z3);
`elsif FLOP
    // Each copy of the flip-flop is forced in turn
    reg clk, d;
    `CELL dut (.Q(out), .CLK(clk), .D(d));
    assign expected = z2 | z3;
`else
    `CELL dut (.X(out), .A(x1), .B(x2), .C(x3));
    assign expected = z2 | z3;
`endif

    initial begin
        mismatches = 0;
        tally_faults = 0;
`ifdef FLOP
        clk = 0;
        d = 0;
`endif
        for (vector = 0; vector < 8; vector = vector + 1) begin
            {x1, x2, x3} = vector[2:0];
`ifdef FLOP
            force dut.copy_a = x1;
            force dut.copy_b = x2;
            force dut.copy_c = x3;
`endif
            #10;

            // Exactly one tally output is high
            if (z0 + z1 + z2 + z3 !== 1) begin
                tally_faults = tally_faults + 1;
                $display("tally: Z0..Z3 = %b%b%b%b at A B C = %b %b %b",
                         z0, z1, z2, z3, x1, x2, x3);
            end

            if (out !== expected) begin
                mismatches = mismatches + 1;
                $display("tally: mismatch at A B C = %b %b %b: model %b, tally %b",
                         x1, x2, x3, out, expected);
            end
        end
`ifdef FLOP
        // Released copies take D on the rising clock
        release dut.copy_a;
        release dut.copy_b;
        release dut.copy_c;
        for (vector = 0; vector < 2; vector = vector + 1) begin
            d = vector[0];
            #5 clk = 1;
            #5 clk = 0;
            if (out !== d) begin
                mismatches = mismatches + 1;
                $display("tally: Q is %b after the clock took D = %b", out, d);
            end
        end
        vector = 8;
`endif
        $display("tally: %0d vectors, %0d mismatches, %0d tally faults",
                 vector, mismatches, tally_faults);
        $finish;
    end

endmodule
