`timescale 1ns / 1ps

// Real-number model of the MOUSA converter around the controller RTL.
module mousa_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       listen,
  input  real        vin,    // differential input (V), valid at the next rising edge
  input  real        slope,  // its derivative (V/s) at that edge
  output logic [7:0] dout,
  output logic       valid
);

  localparam real LSB = 0.00625;

  // PARAMETERS
  // Ideal unless a parameter file is given with +params=FILE. Voltages in V, times in ns.
  real trip [6];               // coarse trip, input-referred differential
  real coarse_noise = 0.0;     // rms
  real coarse_t1 = 1.0;        // decision time at 1 mV overdrive
  real coarse_tau = 0.1;       // regeneration time constant

  real gain = 1.0;             // held over input, array branch
  real offset = 0.0;
  real second = 0.0;           // per V^2
  real third = 0.0;            // per V^3
  real track_delay = 0.0;      // array branch
  real hold_delay = 0.0;       // flash hold branch
  real top_cm = 0.4;           // top-plate common mode after sampling

  real weight_p [11];          // top-plate step of each group, msb0..5 then lsb4..0
  real weight_n [11];

  real fine_cm [3];            // common modes of the offset points, rising
  real fine_offset [3];
  real fine_noise = 0.0;       // rms, a .noise estimate
  real fine_t1 = 1.0;
  real fine_tau = 0.1;

  integer seed = 1;

  initial begin
    string path;
    for (int j = 0; j < 6; j++) trip[j] = (48.0 + 32.0 * j - 128.0) * LSB;
    for (int g = 0; g < 6; g++) begin
      weight_p[g] = 16.0 * LSB;
      weight_n[g] = 16.0 * LSB;
    end
    for (int i = 0; i < 5; i++) begin
      weight_p[6 + i] = (1 << (4 - i)) * LSB;
      weight_n[6 + i] = (1 << (4 - i)) * LSB;
    end
    fine_cm = '{0.02, 0.1, 0.4};
    fine_offset = '{0.0, 0.0, 0.0};
    if ($value$plusargs("seed=%d", seed)) ;
    if ($value$plusargs("params=%s", path)) load(path);
  end

  // PARAMETER FILE
  // One "name value" pair a line, every name exactly once, so a stale or short file stops the run.
  task automatic load(input string path);
    integer file, count, given;
    string name;
    real value;
    string seen [$];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot read %s", path);
    given = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count == 2) begin
        foreach (seen[k]) if (seen[k] == name) $fatal(1, "model: %s given twice in %s", name, path);
        seen.push_back(name);
        given++;
        set(name, value);
      end else if (count != -1) begin
        $fatal(1, "model: unreadable line in %s", path);
      end
    end
    $fclose(file);
    if (given != 47) $fatal(1, "model: %0d parameters in %s, 47 expected", given, path);
    for (int k = 1; k < 3; k++)
      if (fine_cm[k] <= fine_cm[k - 1]) $fatal(1, "model: fine_cm points not rising in %s", path);
  endtask

  task automatic set(input string name, input real value);
    int index;
    if      (name == "coarse_noise") coarse_noise = value;
    else if (name == "coarse_t1")    coarse_t1 = value;
    else if (name == "coarse_tau")   coarse_tau = value;
    else if (name == "gain")         gain = value;
    else if (name == "offset")       offset = value;
    else if (name == "second")       second = value;
    else if (name == "third")        third = value;
    else if (name == "track_delay")  track_delay = value;
    else if (name == "hold_delay")   hold_delay = value;
    else if (name == "top_cm")       top_cm = value;
    else if (name == "fine_noise")   fine_noise = value;
    else if (name == "fine_t1")      fine_t1 = value;
    else if (name == "fine_tau")     fine_tau = value;
    else if ($sscanf(name, "trip%d", index) == 1 && index >= 0 && index < 6) trip[index] = value;
    else if ($sscanf(name, "weight_p%d", index) == 1 && index >= 0 && index < 11) weight_p[index] = value;
    else if ($sscanf(name, "weight_n%d", index) == 1 && index >= 0 && index < 11) weight_n[index] = value;
    else if ($sscanf(name, "fine_cm%d", index) == 1 && index >= 0 && index < 3) fine_cm[index] = value;
    else if ($sscanf(name, "fine_offset%d", index) == 1 && index >= 0 && index < 3) fine_offset[index] = value;
    else $fatal(1, "model: unknown parameter %s", name);
  endtask

  // CONTROLLER
  logic [5:0] c = '0;
  logic       f = 1'b0;
  logic       sample, cclk, fclk, pd_core, listen_core;
  logic [5:0] msbp, msbn;
  logic [4:0] lsbp, lsbn;

  mousa_ctrl ctrl (.*);

  // half period, for the fine comparator's reset
  realtime last_rise = 0.0, half_period = 12.5;
  always @(posedge clk) begin
    if (last_rise > 0.0) half_period = ($realtime - last_rise) / 2.0;
    last_rise = $realtime;
  end

  function automatic real gauss(input real sigma);
    if (sigma <= 0.0) return 0.0;
    return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // Regeneration time grows as the log of the overdrive falls.
  function automatic real decision_time(input real t1, input real tau, input real overdrive);
    real drive;
    drive = (overdrive < 0.0) ? -overdrive : overdrive;
    if (drive < 1.0e-15) drive = 1.0e-15;
    return t1 + tau * $ln(1.0e-3 / drive);
  endfunction

  // SAMPLERS
  // The input and slope belong to the sampling edge. Each branch holds the input one
  // tracking delay late, and the array branch adds its static error.
  real held_flash = 0.0;
  real top_p = 0.4, top_n = 0.4;

  always @(negedge sample) begin : sampling
    real held;
    held = offset + gain * vin + second * vin * vin + third * vin * vin * vin
           - track_delay * 1.0e-9 * slope;
    held_flash = vin - hold_delay * 1.0e-9 * slope;
    top_p = top_cm + held / 2.0;
    top_n = top_cm - held / 2.0;
  end

  // ARRAY
  // A group whose bottom plate falls to vrefn pulls its own top plate down by its weight.
  logic [10:0] down_p, down_n;
  assign down_p = {msbp, lsbp};
  assign down_n = {msbn, lsbn};

  logic [10:0] was_p = '0, was_n = '0;

  always @(down_p, down_n) begin : switching
    for (int g = 0; g < 11; g++) begin
      int bit_index;
      bit_index = (g < 6) ? 5 + g : 10 - g;   // msb0 is bit 5 of {msbp, lsbp}
      if (down_p[bit_index] && !was_p[bit_index]) top_p -= weight_p[g];
      if (!down_p[bit_index] && was_p[bit_index]) top_p += weight_p[g];
      if (down_n[bit_index] && !was_n[bit_index]) top_n -= weight_n[g];
      if (!down_n[bit_index] && was_n[bit_index]) top_n += weight_n[g];
    end
    was_p = down_p;
    was_n = down_n;
  end

  // COARSE COMPARATORS
  // Each SR latch keeps its last decision until a new one arrives. A decision slower
  // than the clock's high phase is lost at the reset.
  always @(posedge cclk) begin : flash
    for (int j = 0; j < 6; j++) begin
      real drive, delay;
      drive = held_flash + gauss(coarse_noise) - trip[j];
      delay = decision_time(coarse_t1, coarse_tau, drive);
      if (delay < half_period) c[j] <= #(delay * 1ns) drive > 0.0;
    end
  end

  // FINE COMPARATOR
  // Offset interpolated in the top-plate common mode. A late decision is lost as above,
  // and the latch keeps the bit before it.
  function automatic real offset_at(input real cm);
    if (cm <= fine_cm[0]) return fine_offset[0];
    if (cm >= fine_cm[2]) return fine_offset[2];
    for (int k = 1; k < 3; k++)
      if (cm <= fine_cm[k])
        return fine_offset[k - 1] + (fine_offset[k] - fine_offset[k - 1])
               * (cm - fine_cm[k - 1]) / (fine_cm[k] - fine_cm[k - 1]);
    return fine_offset[2];
  endfunction

  always @(posedge fclk) begin : fine
    real drive, delay;
    drive = top_p - top_n - offset_at((top_p + top_n) / 2.0) + gauss(fine_noise);
    delay = decision_time(fine_t1, fine_tau, drive);
    if (delay < half_period) f <= #(delay * 1ns) drive > 0.0;
  end

endmodule
