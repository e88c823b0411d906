`timescale 1ns / 1ps

// Drives the model with held levels or a coherent tone and writes its codes.
module tb_model;

  localparam real LSB = 0.00625;

  logic       clk = 1'b0, rst_n = 1'b0, pd = 1'b0, listen = 1'b0;
  real        vin = 0.0, slope = 0.0;
  logic [7:0] dout;
  logic       valid;

  mousa_model model (.*);

  // SETTINGS
  // +levels=FILE holds one input a line in LSB from the negative full scale, held as in
  // the converter bench. Otherwise +samples=N codes of a tone in bin +bin=M of N at
  // +amplitude=A (V differential peak).
  real    period = 25.0;
  string  levels_path, codes_path;
  integer samples = 0, bin = 0;
  real    amplitude = 0.0;
  real    levels [$];
  bit     tone;

  initial begin
    integer file, count;
    real level;
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "tb_model: no +codes=FILE");
    if ($test$plusargs("listen")) begin
      listen = 1'b1;
      period = 200.0;
    end
    tone = !$value$plusargs("levels=%s", levels_path);
    if (tone) begin
      if (!$value$plusargs("samples=%d", samples) || samples < 64) $fatal(1, "tb_model: +samples=N of 64 or more");
      if (!$value$plusargs("bin=%d", bin) || bin < 1 || 2 * bin >= samples) $fatal(1, "tb_model: +bin=M below samples/2");
      if (!$value$plusargs("amplitude=%f", amplitude) || amplitude <= 0.0) $fatal(1, "tb_model: +amplitude=A");
    end else begin
      file = $fopen(levels_path, "r");
      if (file == 0) $fatal(1, "tb_model: cannot read %s", levels_path);
      while (!$feof(file)) begin
        count = $fscanf(file, "%f\n", level);
        if (count == 1) levels.push_back(level);
        else if (count != -1) $fatal(1, "tb_model: unreadable line in %s", levels_path);
      end
      $fclose(file);
      if (levels.size() == 0) $fatal(1, "tb_model: no levels in %s", levels_path);
      samples = levels.size();
    end
  end

  // CLOCK AND RESET
  // as in the converter bench: edges at T/2 + kT, reset released at 1.25 T
  initial begin
    #(period / 2.0);
    forever begin
      clk = 1'b1;
      #(period / 2.0) clk = 1'b0;
      #(period / 2.0);
    end
  end

  initial #(1.25 * period) rst_n = 1'b1;

  // INPUT
  // Set half a cycle ahead of every rising edge, for the sampling instant on that edge.

  localparam real TWO_PI = 6.283185307179586;
  real frequency;  // GHz

  always @(negedge clk) if (tone) begin
    real t;
    t = $realtime + period / 2.0;
    frequency = bin / (samples * 10.0 * period);
    vin = amplitude * $sin(TWO_PI * frequency * t);
    slope = amplitude * TWO_PI * frequency * 1.0e9 * $cos(TWO_PI * frequency * t);
  end

  // Held levels follow the conversions that valid blanks after reset, which see mid-scale.
  // Each level is applied as the conversion before its own fires the flash, half a cycle
  // clear of the sampling edge, where the model reads the input.
  integer sampled = 0;
  integer blanking;

  function automatic real level(input integer index);
    if (index < 0) return 0.0;
    if (index >= levels.size()) return (levels[levels.size() - 1] - 128.0) * LSB;
    return (levels[index] - 128.0) * LSB;
  endfunction

  initial begin
    #0;
    blanking = listen ? model.ctrl.BLANK_LISTEN : model.ctrl.BLANK_FAST;
    if (!tone) vin = level(-blanking);
  end

  always @(posedge model.cclk) if (!tone) begin
    sampled++;
    vin = level(sampled - blanking);
  end

  // CODES
  integer written = 0, codes;

  initial codes = 0;

  always @(posedge clk) begin
    #0.1;
    if (valid && rst_n) begin
      if (codes == 0) begin
        codes = $fopen(codes_path, "w");
        if (codes == 0) $fatal(1, "tb_model: cannot write %s", codes_path);
      end
      $fdisplay(codes, "%0d", dout);
      written++;
      if (written == samples) begin
        $fclose(codes);
        $finish;
      end
    end
  end

  // A stuck model is a failure.
  initial begin
    #(period * 10.0 * (samples + 20) + 1000.0);
    $fatal(1, "tb_model: %0d of %0d codes", written, samples);
  end

endmodule
