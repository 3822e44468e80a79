// ----------------------------------------------------------------------
// block_no_tumble.v      a source without any tumble instance
// ----------------------------------------------------------------------

module tumble_block (clk, rst_n, din, dout);
  input  clk;
  input  rst_n;
  input  din;
  output dout;

  sg13g2_dfrbp_1 bank0_reg0 (.CLK(clk), .RESET_B(rst_n), .D(din), .Q(dout), .Q_N());
endmodule
