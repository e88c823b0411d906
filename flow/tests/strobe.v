// A strobe gate as the flow leaves it, with its enable register, inverted clock and output buffer.
module strobe (input clk, input d, output cclk, output q);
  wire enable, clock_n, gated;
  sg13g2_dfrbpq_1 enable_reg (.CLK(clk), .D(d), .RESET_B(1'b1), .Q(enable));
  sg13g2_inv_1 clock_inv (.A(clk), .Y(clock_n));
  sg13g2_and2_1 gate (.A(enable), .B(clock_n), .X(gated));
  sg13g2_buf_1 out_buf (.A(gated), .X(cclk));
  sg13g2_buf_1 q_buf (.A(enable), .X(q));
endmodule
