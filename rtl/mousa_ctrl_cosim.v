// Controller with one input and one output vector for d_cosim, which lists vector bits most significant first.
module mousa_ctrl_cosim (
  input  wire [10:0] in,   // clk rst_n pd listen c5..c0 f
  output wire [35:0] out   // sample cclk fclk msbp5..0 msbn5..0 lsbp4..0 lsbn4..0 pd_core listen_core dout7..0 valid
);

  wire       sample, cclk, fclk, pd_core, listen_core, valid;
  wire [5:0] msbp, msbn;
  wire [4:0] lsbp, lsbn;
  wire [7:0] dout;

  mousa_ctrl ctrl (
    .clk         (in[10]),
    .rst_n       (in[9]),
    .pd          (in[8]),
    .listen      (in[7]),
    .c           (in[6:1]),
    .f           (in[0]),
    .sample      (sample),
    .cclk        (cclk),
    .fclk        (fclk),
    .msbp        (msbp),
    .msbn        (msbn),
    .lsbp        (lsbp),
    .lsbn        (lsbn),
    .pd_core     (pd_core),
    .listen_core (listen_core),
    .dout        (dout),
    .valid       (valid)
  );

  assign out = {sample, cclk, fclk, msbp, msbn, lsbp, lsbn, pd_core, listen_core, dout, valid};

endmodule
