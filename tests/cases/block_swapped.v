// ----------------------------------------------------------------------
// block_swapped.v        maj3_1_0 swapped for tumble_maj3_2
// ----------------------------------------------------------------------

module tumble_block (clk,
    rst_n,
    din,
    dout);
 input clk;
 input rst_n;
 input [1:0] din;
 output [1:0] dout;

 wire net1;
 wire net2;
 wire clknet_0_clk;
 wire bank0_0;
 wire bank0_1;
 wire maj3_1_0_X;
 wire maj3i_1_0_Y;

 sg13g2_dfrbp_1 bank0_reg0 (.RESET_B(rst_n),
    .D(net1),
    .Q(bank0_0),
    .Q_N(),
    .CLK(clknet_0_clk));
 sg13g2_dfrbp_1 \bank0_reg1  (.RESET_B(rst_n),
    .D(net2),
    .Q(bank0_1),
    .Q_N(),
    .CLK(clknet_0_clk));
 sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_buf_1 input1 (.A(din[0]),
    .X(net1));
 sg13g2_buf_1 input2 (.A(din[1]),
    .X(net2));
 tumble_maj3_2 maj3_1_0 (.X(maj3_1_0_X),
    .A(bank0_0),
    .B(bank0_1),
    .C(bank0_0));
 tumble_maj3i_1 maj3i_1_0 (.Y(maj3i_1_0_Y),
    .A(bank0_1),
    .B(bank0_0),
    .C(bank0_1));
 tumble_tdff_1 tdff_1_0 (.Q(dout[0]),
    .CLK(clknet_0_clk),
    .D(maj3_1_0_X));
 sg13g2_dfrbp_1 bank1_reg1 (.RESET_B(rst_n),
    .D(maj3i_1_0_Y),
    .Q(dout[1]),
    .Q_N(),
    .CLK(clknet_0_clk));
endmodule
