`timescale 1ns / 1ps

// Reset test of mousa_ctrl: every output bit must be 0 or 1 once rst_n is low.
module tb_mousa_ctrl_reset;

  logic       clk, rst_n, pd, listen;
  logic [5:0] c;
  logic       f;
  logic       sample, cclk, fclk, pd_core, listen_core, valid;
  logic [5:0] msbp, msbn;
  logic [4:0] lsbp, lsbn;
  logic [7:0] dout;

  mousa_ctrl dut (.*);

  wire [35:0] outputs = {sample, cclk, fclk, msbp, msbn, lsbp, lsbn, pd_core, listen_core, dout, valid};
  wire [35:0] reset_values = 36'h0_0000_0400;   // pd_core high, all else low

  int unknown_outputs = 0;
  int wrong_values = 0;

  task automatic count_unknown(input string when);
    int n = 0;
    for (int i = 0; i < 36; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) n++;
    if (n > 0) $display("%0d unknown outputs %s: %b", n, when, outputs);
    unknown_outputs += n;
  endtask

  task automatic check_reset_values(input string when);
    if (outputs !== reset_values) begin
      wrong_values++;
      $display("outputs %s: %b, expected %b", when, outputs, reset_values);
    end
  endtask

  initial begin
    // every input unknown, clock stopped unknown
    clk = 1'bx; rst_n = 1'bx; pd = 1'bx; listen = 1'bx; c = 'x; f = 1'bx;
    #5 rst_n = 1'b0;
    #0.1 count_unknown("right after rst_n fell, inputs unknown");
    check_reset_values("right after rst_n fell");

    // clock running in reset, inputs still unknown
    clk = 1'b0;
    repeat (8) #12.5 clk = ~clk;
    #0.1 count_unknown("after four clock cycles in reset");
    check_reset_values("after four clock cycles in reset");

    // release with known inputs, comparators still unknown until they fire
    pd = 1'b0; listen = 1'b0;
    #3 rst_n = 1'b1;
    fork
      repeat (400) #12.5 clk = ~clk;
      forever @(posedge cclk) #2 c = 6'b000111;
      forever @(posedge fclk) #2 f = (f === 1'b1) ? 1'b0 : 1'b1;
    join_any
    #0.1 count_unknown("after 20 conversions");

    // reset again while converting
    #7 rst_n = 1'b0;
    #0.1 count_unknown("right after a reset in mid-conversion");
    check_reset_values("right after a reset in mid-conversion");

    $display("reset_value_errors = %0d", wrong_values);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
