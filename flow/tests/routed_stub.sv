// Stand-in for the routed netlist in the bench's tests: the RTL, or the RTL with a planted fault.
module mousa_ctrl_routed (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       listen,
  input  logic [5:0] c,
  input  logic       f,
  output logic       sample,
  output logic       cclk,
  output logic       fclk,
  output logic [5:0] msbp,
  output logic [5:0] msbn,
  output logic [4:0] lsbp,
  output logic [4:0] lsbn,
  output logic       pd_core,
  output logic       listen_core,
  output logic [7:0] dout,
  output logic       valid
);

  logic [7:0] inner_dout;
  logic       inner_valid;

  mousa_ctrl inner (
    .clk, .rst_n, .pd, .listen, .c, .f, .sample, .cclk, .fclk, .msbp, .msbn, .lsbp, .lsbn,
    .pd_core, .listen_core, .dout(inner_dout), .valid(inner_valid)
  );

`ifdef ODD_CODES_LOST
  assign dout  = inner_dout;
  assign valid = inner_valid & ~inner_dout[0];
`elsif DOUT_FLIPPED
  assign dout  = inner_dout ^ 8'd1;
  assign valid = inner_valid;
`else
  assign dout  = inner_dout;
  assign valid = inner_valid;
`endif

endmodule
