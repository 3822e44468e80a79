// ----------------------------------------------------------------------
// registers.v           plain and reset registers for flow mapping
// ----------------------------------------------------------------------

module registers (
    input            clk,
    input            rst_n,
    input      [2:0] d,
    output reg [2:0] plain,
    output reg [2:0] held
);

    always @(posedge clk)
        plain <= d;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            held <= 3'b000;
        else
            held <= plain;

endmodule
