`timescale 1ns / 1ps

// Self-checking bench of mousa_ctrl inside the real-number model of the converter.
module tb_mousa_ctrl;

  localparam real PERIOD_FAST   = 25.0;
  localparam real PERIOD_LISTEN = 200.0;
  localparam real SETTLE        = 0.5;   // check delay after an edge
  localparam real LSB           = 0.00625;

  // MODEL
  logic       clk = 1'b0, rst_n = 1'b0, pd = 1'b0, listen = 1'b0;
  real        vin = 0.0;
  logic [7:0] dout;
  logic       valid;

  mousa_model model (
    .clk   (clk),
    .rst_n (rst_n),
    .pd    (pd),
    .listen(listen),
    .vin   (vin),
    .slope (0.0),
    .dout  (dout),
    .valid (valid)
  );

  wire       sample      = model.ctrl.sample;
  wire       cclk        = model.ctrl.cclk;
  wire       fclk        = model.ctrl.fclk;
  wire [5:0] msbp        = model.ctrl.msbp;
  wire [5:0] msbn        = model.ctrl.msbn;
  wire [4:0] lsbp        = model.ctrl.lsbp;
  wire [4:0] lsbn        = model.ctrl.lsbn;
  wire       pd_core     = model.ctrl.pd_core;
  wire       listen_core = model.ctrl.listen_core;
  wire [5:0] c           = model.c;
  wire       f           = model.f;

  // CLOCK
  // last_edge is written before the toggle, so monitors woken by the edge see it.
  real period = PERIOD_FAST;
  bit  clk_run = 1'b1;
  real last_edge = 0.0;

  initial forever begin
    #(period / 2.0);
    if (clk_run) begin
      last_edge = $realtime;
      clk = ~clk;
    end
  end

  // HELD INPUT
  // Input in LSB from the negative full scale. The model reads vin on the same edge.
  real level = 0.0, held = 0.0;

  always @(negedge sample) held = level;

  function automatic int ideal_code(real x);
    int code;
    code = $rtoi($floor(x));
    if (code < 0) code = 0;
    if (code > 255) code = 255;
    return code;
  endfunction

  // SCOREBOARD STATE
  localparam int RESET = 0, RESTART = 1, RUN = 2, POWERDOWN = 3;
  localparam int BLANK_FAST = 2, BLANK_LISTEN = 1;  // conversions with valid low after a wake-up

  int  failures = 0;
  int  state = RESET;
  int  edges = 0;           // rising edges since reset release or pd fall
  int  bcycle = 9;
  bit  preamble = 1'b0;
  int  blank_left = 0;
  bit  valid_exp = 1'b0;
  logic [7:0] dout_exp = 8'd0;
  bit  listen_exp = 1'b0;

  bit  pd_pending = 1'b0;
  int  pd_edges = 0;
  bit  pd_valid_hold = 1'b0;  // conversion ended on the edge that synchronised pd
  bit  listen_pending = 1'b0;
  int  listen_edges = 0;
  bit  listen_new = 1'b0;

  logic [5:0] coarse_read;
  logic [5:0] fine_read;    // b5..b0

  bit  window_full = 1'b0;
  int  n_sample = 0, n_cclk = 0, n_fclk = 0;

  int  code_errors = 0, codes_checked = 0, codes_fast = 0, codes_listen = 0, codes_moved = 0;
  int  blanked = 0, listen_changes = 0, powerdowns = 0, pulses = 0, resets = 0;
  int  last_blank_run = 0, blank_run = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 30) $display("FAIL %.1f ns: %s", $realtime, what);
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) fail(what);
  endtask

  function automatic int popcount6(logic [5:0] v);
    int n = 0;
    for (int j = 0; j < 6; j++) n += v[j];
    return n;
  endfunction

  // STIMULUS
  // Planned inputs first, then a random input with random trip errors for every code.
  // Set 0 keeps the ideal trips, sets 1 and 2 push each trip 15 LSB the other way and
  // set 3 draws every trip error from -15 to +15 LSB.
  int unsigned seed = 32'd7;
  real plan_x [$];
  int  plan_set [$];
  int  planned = 0;        // plan_x.size(), which wait cannot watch
  int  input_set = 0;      // set of the input now applied
  int  held_set = 0;       // set of the conversion ending

  function automatic int unsigned lcg();
    seed = seed * 32'd1664525 + 32'd1013904223;
    return seed >> 8;
  endfunction

  function automatic real random_level();
    return (lcg() % 256000 + 0.5) / 1000.0;
  endfunction

  task automatic plan_sweep(input int set);
    for (int k = -4; k < 260; k++) begin
      plan_x.push_back(k + 0.5);
      plan_set.push_back(set);
      planned++;
    end
  endtask

  task automatic plan_random(input int count, input int set);
    repeat (count) begin
      plan_x.push_back(random_level());
      plan_set.push_back(set);
      planned++;
    end
  endtask

  task automatic apply_trips(input int set);
    real error;
    for (int j = 0; j < 6; j++) begin
      case (set)
        1: error = (j % 2 == 0) ? 15.0 : -15.0;
        2: error = (j % 2 == 0) ? -15.0 : 15.0;
        3: error = (lcg() % 30001) / 1000.0 - 15.0;
        default: error = 0.0;
      endcase
      model.trip[j] = (48.0 + 32.0 * j + error - 128.0) * LSB;
    end
  endtask

  // Called 0.5 ns after r9, well clear of the sampling edge at r2, where the model reads vin.
  task automatic next_input();
    if (plan_x.size() > 0) begin
      level = plan_x.pop_front();
      input_set = plan_set.pop_front();
      planned--;
    end else begin
      level = random_level();
      input_set = 3;
    end
    vin = (level - 128.0) * LSB;
    apply_trips(input_set);
  endtask

  always @(negedge sample) held_set = input_set;

  // CONVERSION END (r9)
  task automatic conversion_end();
    int expected;

    if (window_full)
      check(n_sample == 2 && n_cclk == 2 && n_fclk == 12,
            $sformatf("strobe edges per conversion sample=%0d cclk=%0d fclk=%0d", n_sample, n_cclk, n_fclk));
    n_sample = 0; n_cclk = 0; n_fclk = 0;
    window_full = 1'b1;

    fine_read[0] = f;

    if (listen_pending && listen_edges >= 3) begin
      check(!valid, "valid for the conversion in flight at a listen change");
      listen_exp = listen_new;
      listen_pending = 1'b0;
      blank_left = listen_new ? BLANK_LISTEN : BLANK_FAST;
      valid_exp = 1'b0;
      listen_changes++;
      last_blank_run = blank_run;
      blank_run = 0;
    end else if (blank_left > 0) begin
      check(!valid, "valid during the wake-up blanking");
      blank_left--;
      blanked++;
      blank_run++;
      valid_exp = 1'b0;
    end else begin
      expected = ideal_code(held);
      check(valid, "valid missing");
      if (dout !== expected) code_errors++;
      check(dout == expected, $sformatf("x=%.4f set %0d dout=%0d expected %0d", held, held_set, dout, expected));
      check(dout == 32 * popcount6(coarse_read) + fine_read,
            $sformatf("dout=%0d, coarse %b fine %b", dout, coarse_read, fine_read));
      if (blank_run != 0) last_blank_run = blank_run;
      blank_run = 0;
      dout_exp = dout;
      valid_exp = 1'b1;
      codes_checked++;
      if (listen_exp) codes_listen++;
      else codes_fast++;
      if (held_set != 0) codes_moved++;
      next_input();
    end
  endtask

  // EXPECTED OUTPUTS
  task automatic check_outputs(input bit low_half);
    bit       exp_sample, exp_cclk, exp_fclk, exp_pd_core, exp_valid;
    logic [5:0] exp_msbp, exp_msbn;
    logic [4:0] mask, exp_lsbp, exp_lsbn;

    exp_sample = 1'b0; exp_cclk = 1'b0; exp_fclk = 1'b0; exp_valid = 1'b0;
    exp_msbp = '0; exp_msbn = '0; exp_lsbp = '0; exp_lsbn = '0;
    exp_pd_core = 1'b1;

    case (state)
      RESTART: exp_pd_core = edges < 2;
      RUN: begin
        exp_pd_core = 1'b0;
        exp_sample = (bcycle == 9 && low_half) || bcycle == 0 || bcycle == 1;
        exp_cclk = bcycle == 2 && low_half;
        exp_fclk = bcycle >= 3 && bcycle <= 8 && low_half;
        if (bcycle >= 3 && bcycle <= 8) begin
          exp_msbp = coarse_read;
          exp_msbn = ~coarse_read;
        end
        mask = '0;
        for (int n = 4; n <= 8; n++) if (bcycle >= n && bcycle <= 8) mask[8 - n] = 1'b1;
        exp_lsbp = fine_read[5:1] & mask;
        exp_lsbn = ~fine_read[5:1] & mask;
        exp_valid = bcycle == 9 && !preamble && valid_exp;
        check(listen_core === listen_exp, "listen_core");
      end
      POWERDOWN: exp_valid = pd_valid_hold;
      default: ;
    endcase

    check(sample === exp_sample, $sformatf("sample=%b in cycle %0d%s", sample, bcycle, low_half ? " low" : " high"));
    check(cclk === exp_cclk, $sformatf("cclk=%b in cycle %0d%s", cclk, bcycle, low_half ? " low" : " high"));
    check(fclk === exp_fclk, $sformatf("fclk=%b in cycle %0d%s", fclk, bcycle, low_half ? " low" : " high"));
    check(msbp === exp_msbp && msbn === exp_msbn,
          $sformatf("msbp=%b msbn=%b expected %b %b in cycle %0d", msbp, msbn, exp_msbp, exp_msbn, bcycle));
    check(lsbp === exp_lsbp && lsbn === exp_lsbn,
          $sformatf("lsbp=%b lsbn=%b expected %b %b in cycle %0d", lsbp, lsbn, exp_lsbp, exp_lsbn, bcycle));
    check(pd_core === exp_pd_core, $sformatf("pd_core=%b in state %0d", pd_core, state));
    check(valid === exp_valid, $sformatf("valid=%b in cycle %0d", valid, bcycle));
    if (state == RESET) check(dout === 8'd0 && listen_core === 1'b0, "reset values");
    else check(dout === dout_exp, "dout changed without a good conversion");
  endtask

  // RISING EDGE
  always @(posedge clk) begin
    #(SETTLE);
    if (rst_n) begin
      if (listen_pending) listen_edges++;

      case (state)
        RESTART: begin
          edges++;
          if (edges == 3) begin
            state = RUN;
            bcycle = 9;
            preamble = 1'b1;
            n_sample = 0; n_cclk = 0; n_fclk = 0;
            window_full = 1'b1;
            listen_exp = listen;
          end
        end

        RUN: begin
          bcycle = (bcycle + 1) % 10;
          if (bcycle == 0) preamble = 1'b0;
          if (bcycle == 3) coarse_read = c;
          if (bcycle >= 4 && bcycle <= 8) fine_read[9 - bcycle] = f;
          if (bcycle == 9 && !preamble) conversion_end();
          if (bcycle == 9) begin
            coarse_read = '0;
            fine_read = '0;
          end
          if (pd_pending) begin
            pd_edges++;
            if (pd_edges == 2) begin
              state = POWERDOWN;
              pd_pending = 1'b0;
              pd_valid_hold = bcycle == 9 && !preamble && valid_exp;
            end
          end
        end

        POWERDOWN: pd_valid_hold = 1'b0;

        default: ;
      endcase

      check_outputs(1'b0);
    end
  end

  // FALLING EDGE
  always @(negedge clk) begin
    #(SETTLE);
    if (rst_n) check_outputs(1'b1);
  end

  // STROBE MONITORS
  // Every strobe edge must land on a clock edge: rises on a falling clock edge, falls on a rising one.
  always @(sample) if (rst_n === 1'b1) begin
    n_sample++;
    check($realtime == last_edge && sample == ~clk, $sformatf("sample went %b off its clock edge", sample));
  end

  always @(cclk) if (rst_n === 1'b1) begin
    n_cclk++;
    check($realtime == last_edge && cclk == ~clk, $sformatf("cclk went %b off its clock edge", cclk));
  end

  always @(fclk) if (rst_n === 1'b1) begin
    n_fclk++;
    check($realtime == last_edge && fclk == ~clk, $sformatf("fclk went %b off its clock edge", fclk));
  end

  // SEQUENCE HELPERS
  task automatic wait_cycle(input int cycle);
    do begin
      @(posedge clk);
      #(SETTLE + 0.1);
    end while (!(state == RUN && bcycle == cycle && !preamble));
  endtask

  task automatic wait_codes(input int count);
    int target;
    target = codes_checked + count;
    wait (codes_checked >= target);
  endtask

  task automatic wait_plan();
    wait (planned == 0);
    wait_codes(1);
  endtask

  task automatic restart(input bit mode);
    state = RESTART;
    edges = 0;
    blank_left = mode ? BLANK_LISTEN : BLANK_FAST;
    window_full = 1'b0;
  endtask

  task automatic power_down_case(input int cycle, input bit stop_low);
    int transitions;
    wait_cycle(cycle);
    #(period * (stop_low ? 0.7 : 0.3));
    pd = 1'b1;
    pd_pending = 1'b1;
    pd_edges = 0;
    window_full = 1'b0;
    powerdowns++;

    repeat (2) @(posedge clk);
    if (stop_low) @(negedge clk);
    #(SETTLE + 0.2);
    clk_run = 1'b0;
    check(state == POWERDOWN, "pd not taken after two edges");
    check(pd_core === 1'b1, $sformatf("pd_core low with the clock stopped, pd raised in cycle %0d", cycle));
    check({sample, cclk, fclk, msbp, msbn, lsbp, lsbn} === '0 && valid === pd_valid_hold,
          $sformatf("outputs not idle with the clock stopped, pd raised in cycle %0d", cycle));

    transitions = n_sample + n_cclk + n_fclk;
    #1000;
    check(n_sample + n_cclk + n_fclk == transitions, "strobe moved with the clock stopped");
    check(pd_core === 1'b1, "pd_core fell with the clock stopped");

    clk_run = 1'b1;
    repeat (3) @(posedge clk);
    #(period * 0.4);
    pd = 1'b0;
    restart(listen);
    wait_codes(3);
    check(last_blank_run == (listen ? BLANK_LISTEN : BLANK_FAST),
          $sformatf("%0d conversions blanked after pd raised in cycle %0d", last_blank_run, cycle));
  endtask

  // A pd pulse that reaches pd_sync on one edge only, in a conversion whose coarse word is
  // 000000, so msbn is 111111 when the pd branch runs. The pd branch is the only place that
  // clears the switches, so a gate closed on that edge leaves them set through the restart.
  task automatic pd_pulse_case(input int cycle);
    wait_cycle(9);
    level = 20.5;
    vin = (level - 128.0) * LSB;
    input_set = 0;
    apply_trips(0);

    wait_cycle(cycle);
    #(period * 0.2);
    pd = 1'b1;
    pd_pending = 1'b1;
    pd_edges = 0;
    window_full = 1'b0;
    pulses++;

    @(posedge clk);
    #(period * 0.7);
    pd = 1'b0;

    // pd_sync is high from the second edge to the third
    @(posedge clk);
    @(negedge clk);
    #(SETTLE + 0.2);
    check(state == POWERDOWN, $sformatf("pd pulse in cycle %0d not taken", cycle));
    restart(listen);
    edges = 1;

    wait_codes(3);
    check(last_blank_run == (listen ? BLANK_LISTEN : BLANK_FAST),
          $sformatf("%0d conversions blanked after a pd pulse in cycle %0d", last_blank_run, cycle));
  endtask

  // The clock takes the new rate on the edge after the change, before the controller does.
  task automatic listen_case(input int cycle);
    wait_cycle(cycle);
    #(period * (listen ? 0.7 : 0.3));
    listen = ~listen;
    listen_new = listen;
    listen_pending = 1'b1;
    listen_edges = 0;
    @(posedge clk);
    period = listen ? PERIOD_LISTEN : PERIOD_FAST;
    wait_codes(3);
    check(last_blank_run == (listen ? BLANK_LISTEN : BLANK_FAST),
          $sformatf("%0d conversions blanked after listen changed in cycle %0d", last_blank_run, cycle));
  endtask

  // Reset in the high half of even cycles and the low half of odd ones, released in mode.
  task automatic reset_case(input int cycle, input bit mode);
    wait_cycle(cycle);
    #(period * (cycle % 2 ? 0.7 : 0.3));
    rst_n = 1'b0;
    state = RESET;
    pd_pending = 1'b0;
    pd_valid_hold = 1'b0;
    listen_pending = 1'b0;
    resets++;
    #0.1;
    check({sample, cclk, fclk, msbp, msbn, lsbp, lsbn, listen_core, dout, valid} === '0 && pd_core === 1'b1,
          $sformatf("outputs not at their reset values right after rst_n fell in cycle %0d", cycle));
    dout_exp = 8'd0;
    listen = mode;
    period = mode ? PERIOD_LISTEN : PERIOD_FAST;
    repeat (3) @(posedge clk);
    #(period * 0.4);
    rst_n = 1'b1;
    restart(mode);
    wait_codes(3);
    check(last_blank_run == (mode ? BLANK_LISTEN : BLANK_FAST),
          $sformatf("%0d conversions blanked after reset in cycle %0d", last_blank_run, cycle));
  endtask

  // TEST SEQUENCE
  // The model sets its ideal trips at time 0, so the bench writes its own after that.
  initial begin
    int planned_fast, planned_listen;

    #1;
    plan_sweep(0);
    plan_random(200, 0);
    plan_sweep(1);
    plan_sweep(2);
    plan_random(200, 3);
    planned_fast = planned;
    next_input();

    #(period * 2.3);
    rst_n = 1'b1;
    restart(1'b0);

    // codes at 4 MS/s
    wait_plan();
    check(codes_fast >= planned_fast, $sformatf("%0d codes at 4 MS/s, %0d planned", codes_fast, planned_fast));

    // codes at 500 kS/s
    listen_case(5);
    plan_sweep(0);
    plan_random(200, 0);
    plan_random(100, 3);
    planned_listen = planned;
    wait_plan();
    check(codes_listen >= planned_listen, $sformatf("%0d codes at 500 kS/s, %0d planned", codes_listen, planned_listen));
    $display("codes: %0d at 4 MS/s and %0d at 500 kS/s planned (sweeps of 264, random, coarse trips moved)",
             planned_fast, planned_listen);

    // listen lowered at 500 kS/s and raised at 4 MS/s in every cycle
    for (int cycle = 0; cycle < 10; cycle++) begin
      listen_case(cycle);
      listen_case(cycle);
    end
    $display("listen: %0d changes applied", listen_changes);

    // pd raised in every cycle at 500 kS/s
    for (int cycle = 0; cycle < 10; cycle++) begin
      power_down_case(cycle, 1'b0);
      power_down_case(cycle, 1'b1);
    end

    // reset in every cycle at 500 kS/s, the last one released at 4 MS/s
    for (int cycle = 0; cycle < 10; cycle++)
      reset_case(cycle, cycle == 9 ? 1'b0 : 1'b1);

    // pd raised in every cycle at 4 MS/s
    for (int cycle = 0; cycle < 10; cycle++) begin
      power_down_case(cycle, 1'b0);
      power_down_case(cycle, 1'b1);
    end
    $display("power-down: %0d cases, pd raised in every cycle at both rates, clock stopped high and low", powerdowns);

    // one-edge pd pulses in cycles 3 to 7 at 4 MS/s, then at 500 kS/s
    for (int cycle = 3; cycle <= 7; cycle++)
      pd_pulse_case(cycle);
    listen_case(5);
    for (int cycle = 3; cycle <= 7; cycle++)
      pd_pulse_case(cycle);
    listen_case(5);
    $display("pd pulses: %0d, each seen by the controller on one edge, coarse word 000000", pulses);

    // reset in every cycle at 4 MS/s, the last one released at 500 kS/s
    for (int cycle = 0; cycle < 10; cycle++)
      reset_case(cycle, cycle == 9 ? 1'b1 : 1'b0);
    $display("reset: %0d cases, in every cycle at both rates", resets);

    $display("conversions checked = %0d (%0d at 4 MS/s, %0d at 500 kS/s, %0d with trips moved), blanked = %0d, wrong codes = %0d",
             codes_checked, codes_fast, codes_listen, codes_moved, blanked, code_errors);
    $display("codes_checked = %0d", codes_checked);
    $display("failures = %0d", failures);
    $finish;
  end

  // A stuck sequence is a failure.
  initial begin
    #10ms;
    fail("time limit");
    $display("codes_checked = %0d", codes_checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
