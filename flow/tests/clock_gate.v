// Two clock gates as synthesis leaves them, one driving two flops and one driving one.
module clock_gate (input clk, input e1, input e2, input d, output q1, output q2, output q3);
  wire gclk_a, gclk_b;
  sg13g2_lgcp_1 gate_a (.CLK(clk), .GATE(e1), .GCLK(gclk_a));
  sg13g2_lgcp_1 gate_b (.CLK(clk), .GATE(e2), .GCLK(gclk_b));
  sg13g2_dfrbpq_1 reg_a1 (.CLK(gclk_a), .D(d), .RESET_B(1'b1), .Q(q1));
  sg13g2_dfrbpq_1 reg_a2 (.CLK(gclk_a), .D(q1), .RESET_B(1'b1), .Q(q2));
  sg13g2_dfrbpq_1 reg_b (.CLK(gclk_b), .D(d), .RESET_B(1'b1), .Q(q3));
endmodule

// A clock gate whose output is left open.
module clock_gate_open (input clk, input e1);
  sg13g2_lgcp_1 gate_open (.CLK(clk), .GATE(e1), .GCLK());
endmodule
