`timescale 1ns / 1ps

// Routed netlist of mousa_ctrl against its RTL on a full-scale ramp, dumping the netlist's activity.
module tb_mousa_ctrl_routed;

  localparam int RAMP_FIRST = -4;         // x = -3.5 to 259.5 LSB, one code a conversion
  localparam int RAMP_CODES = 264;
  localparam int CONVERSION_LIMIT = 300;  // ends a run that never delivers the ramp
  localparam int SHOWN = 10;              // differences printed in full

  // STIMULUS
  logic       clk = 1'b0, rst_n = 1'b0, pd = 1'b0, listen = 1'b0;
  logic [5:0] c = '0;
  logic       f = 1'b0;
  real        period = 25.0;
  string      vcd_file, sdf_file;

  // DESIGNS
  // Outputs in the order of the d_cosim vector: sample, cclk, fclk, msbp, msbn, lsbp, lsbn,
  // pd_core, listen_core, dout, valid.
  wire [35:0] routed_out, rtl_out;

  mousa_ctrl_routed routed (
    .clk, .rst_n, .pd, .listen, .c, .f,
    .sample(routed_out[35]), .cclk(routed_out[34]), .fclk(routed_out[33]),
    .msbp(routed_out[32:27]), .msbn(routed_out[26:21]),
    .lsbp(routed_out[20:16]), .lsbn(routed_out[15:11]),
    .pd_core(routed_out[10]), .listen_core(routed_out[9]),
    .dout(routed_out[8:1]), .valid(routed_out[0])
  );

  mousa_ctrl rtl (
    .clk, .rst_n, .pd, .listen, .c, .f,
    .sample(rtl_out[35]), .cclk(rtl_out[34]), .fclk(rtl_out[33]),
    .msbp(rtl_out[32:27]), .msbn(rtl_out[26:21]),
    .lsbp(rtl_out[20:16]), .lsbn(rtl_out[15:11]),
    .pd_core(rtl_out[10]), .listen_core(rtl_out[9]),
    .dout(rtl_out[8:1]), .valid(rtl_out[0])
  );

  wire       sample = routed_out[35];
  wire       cclk = routed_out[34];
  wire       fclk = routed_out[33];
  wire [7:0] dout = routed_out[8:1];
  wire       valid = routed_out[0];

  // IDEAL CONVERTER
  // The comparators answer as their strobes rise, half a cycle before the controller reads
  // them, so c and f never move near a rising edge.
  int  step = 0;
  bit  delivered = 1'b0;  // the RTL gave a code since the last sample fall
  real held = RAMP_FIRST + 0.5;
  int  fine_bit = 0;

  function automatic int ideal_code(real x);
    int code;
    code = $rtoi($floor(x));
    if (code < 0) code = 0;
    if (code > 255) code = 255;
    return code;
  endfunction

  function automatic int ones(logic [5:0] bits);
    int count = 0;
    for (int j = 0; j < 6; j++) count += bits[j];
    return count;
  endfunction

  always @(posedge cclk) begin
    for (int j = 0; j < 6; j++) c[j] <= held > 48.0 + 32.0 * j;
    fine_bit = 0;
  end

  always @(posedge fclk) begin
    int fine;
    fine = ideal_code(held) - 32 * ones(c);
    if (fine < 0) fine = 0;
    if (fine > 63) fine = 63;
    f <= fine_bit < 6 ? fine[5 - fine_bit] : 1'b0;
    fine_bit++;
  end

  // COMPARISON
  // Both designs are sampled a quarter period after every clock edge, when the netlist's
  // outputs have settled and the next edge is far.
  int samples = 0, differences = 0, codes = 0, code_errors = 0, rtl_codes = 0;

  always @(clk) if (rst_n) begin
    #(period / 4.0);
    samples++;
    if (routed_out !== rtl_out) begin
      differences++;
      if (differences <= SHOWN)
        $display("difference at %.2f ns: routed %b, rtl %b", $realtime, routed_out, rtl_out);
    end
    if (clk && rtl_out[0] === 1'b1) begin
      rtl_codes++;
      delivered = 1'b1;
    end
    if (clk && valid === 1'b1) begin
      codes++;
      if (dout !== ideal_code(held)) begin
        code_errors++;
        if (code_errors <= SHOWN)
          $display("code error at %.2f ns: x = %.1f, dout %b", $realtime, held, dout);
      end
    end
  end

  // RAMP AND DUMP
  // The ramp steps on the RTL's codes, so a wrong netlist cannot hold it up. The dump runs
  // from one sample fall to another, a whole number of conversions, blanked ones included.
  int conversions = -1;
  realtime dump_start;

  always @(negedge sample) if (rst_n) begin
    if (conversions < 0) begin
      $dumpfile(vcd_file);
      $dumpvars(2, routed);
      dump_start = $realtime;
    end
    conversions++;
    if (delivered && step < RAMP_CODES - 1) step++;
    delivered = 1'b0;
    held = RAMP_FIRST + step + 0.5;

    if (rtl_codes >= RAMP_CODES || conversions >= CONVERSION_LIMIT) begin
      $dumpflush;
      $display("samples = %0d", samples);
      $display("differences = %0d", differences);
      $display("codes = %0d", codes);
      $display("code_errors = %0d", code_errors);
      $display("rtl_codes = %0d", rtl_codes);
      $display("dump_conversions = %0d", conversions);
      $display("dump_ns = %.3f", $realtime - dump_start);
      $finish;
    end
  end

  // RUN
  // The kit's cell models have zero delays, so the netlist takes its routed delays from SDF
  // (-gspecify -ginterconnect) to keep the clock tree from racing the flops' outputs.
  initial begin
    int listen_mode;
    if (!$value$plusargs("vcd=%s", vcd_file)) $fatal(1, "no +vcd=FILE");
    if (!$value$plusargs("listen=%d", listen_mode)) $fatal(1, "no +listen=0 or 1");
    if ($value$plusargs("sdf=%s", sdf_file)) $sdf_annotate(sdf_file, routed);
    listen = listen_mode != 0;
    period = listen ? 200.0 : 25.0;

    #(3.25 * period);
    rst_n = 1'b1;
    #(period * 10.0 * CONVERSION_LIMIT + 100.0 * period);
    $fatal(1, "no end after %0d conversions", conversions);
  end

  initial forever begin
    #(period / 2.0);
    clk = ~clk;
  end

endmodule
