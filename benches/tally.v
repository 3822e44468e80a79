// ----------------------------------------------------------------------
// tally.v                tally reference for every voter model
// ----------------------------------------------------------------------

// CELL names the model under test; INVERTED selects a Y output.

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
`else
    `CELL dut (.X(out), .A(x1), .B(x2), .C(x3));
    assign expected = z2 | z3;
`endif

    initial begin
        mismatches = 0;
        tally_faults = 0;
        for (vector = 0; vector < 8; vector = vector + 1) begin
            {x1, x2, x3} = vector[2:0];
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
        $display("tally: %0d vectors, %0d mismatches, %0d tally faults",
                 vector, mismatches, tally_faults);
        $finish;
    end

endmodule
