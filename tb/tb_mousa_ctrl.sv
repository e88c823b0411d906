`timescale 1ns / 1ps

// Self-checking bench of mousa_ctrl around an ideal converter.
module tb_mousa_ctrl;

  localparam real PERIOD_FAST   = 25.0;
  localparam real PERIOD_LISTEN = 200.0;
  localparam real SETTLE        = 0.5;   // check delay after an edge
  localparam real COMPARE_DELAY = 2.0;   // comparator clock to latched output

  // DUT
  logic       clk = 1'b0, rst_n = 1'b0, pd = 1'b0, listen = 1'b0;
  logic [5:0] c = 6'b0;
  logic       f = 1'b0;
  logic       sample, cclk, fclk, pd_core, listen_core, valid;
  logic [5:0] msbp, msbn;
  logic [4:0] lsbp, lsbn;
  logic [7:0] dout;

  mousa_ctrl dut (.*);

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

  // IDEAL CONVERTER
  // Input and top plates in LSB. Pulling n Cu of one side to vrefn moves that top plate by n LSB.
  real vin = 0.0, held = 0.0;
  real offset [6];

  always @(negedge sample) held = vin;

  function automatic real top_diff();
    real v;
    v = held - 128.0;
    for (int j = 0; j < 6; j++) v = v - 16.0 * msbp[j] + 16.0 * msbn[j];
    for (int i = 0; i < 5; i++) v = v - (1 << i) * lsbp[i] + (1 << i) * lsbn[i];
    return v;
  endfunction

  always @(posedge cclk) begin : coarse
    logic [5:0] decision;
    for (int j = 0; j < 6; j++) decision[j] = held > 48.0 + 32.0 * j + offset[j];
    #(COMPARE_DELAY) c = decision;
  end

  always @(posedge fclk) begin : fine
    logic decision;
    decision = top_diff() > 0.0;
    #(COMPARE_DELAY) f = decision;
  end

  function automatic int ideal_code(real x);
    int code;
    code = $rtoi(x);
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

  int  code_errors = 0;
  int  codes_checked = 0, blanked = 0, listen_changes = 0, powerdowns = 0;
  int  last_blank_run = 0, blank_run = 0;

  // STIMULUS
  localparam int MAX_STIM = 1200;
  real stim_x [MAX_STIM];
  int  stim_set [MAX_STIM];  // coarse offset set
  int  n_stim = 0;
  int  idx = 0;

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

  // set 1 and 2 push each threshold 15 LSB the other way
  task automatic apply_offsets(input int set);
    for (int j = 0; j < 6; j++)
      case (set)
        1: offset[j] = (j % 2 == 0) ? 15.0 : -15.0;
        2: offset[j] = (j % 2 == 0) ? -15.0 : 15.0;
        default: offset[j] = 0.0;
      endcase
  endtask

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
      check(dout == expected, $sformatf("x=%.3f dout=%0d expected %0d", held, dout, expected));
      check(dout == 32 * popcount6(coarse_read) + fine_read,
            $sformatf("dout=%0d, coarse %b fine %b", dout, coarse_read, fine_read));
      if (blank_run != 0) last_blank_run = blank_run;
      blank_run = 0;
      dout_exp = dout;
      valid_exp = 1'b1;
      codes_checked++;
      if (idx < n_stim - 1) begin
        idx++;
        vin = stim_x[idx];
        apply_offsets(stim_set[idx]);
      end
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
    check(last_blank_run == (listen ? BLANK_LISTEN : BLANK_FAST), $sformatf("%0d conversions blanked after pd", last_blank_run));
  endtask

  task automatic listen_case(input int cycle);
    wait_cycle(cycle);
    #(period * 0.3);
    listen = ~listen;
    listen_new = listen;
    listen_pending = 1'b1;
    listen_edges = 0;
    @(posedge clk);
    period = listen ? PERIOD_LISTEN : PERIOD_FAST;
    wait_codes(3);
    check(last_blank_run == (listen ? BLANK_LISTEN : BLANK_FAST), $sformatf("%0d conversions blanked after listen change", last_blank_run));
  endtask

  task automatic reset_case(input bit mode);
    #(period * 0.35);
    rst_n = 1'b0;
    state = RESET;
    pd_pending = 1'b0;
    listen_pending = 1'b0;
    #0.1;
    check({sample, cclk, fclk, msbp, msbn, lsbp, lsbn, listen_core, dout, valid} === '0 && pd_core === 1'b1,
          "outputs not at their reset values right after rst_n fell");
    dout_exp = 8'd0;
    listen = mode;
    period = mode ? PERIOD_LISTEN : PERIOD_FAST;
    repeat (3) @(posedge clk);
    #(period * 0.4);
    rst_n = 1'b1;
    restart(mode);
    wait_codes(3);
    check(last_blank_run == (mode ? BLANK_LISTEN : BLANK_FAST), $sformatf("%0d conversions blanked after reset", last_blank_run));
  endtask

  // TEST SEQUENCE
  int unsigned seed = 32'd7;

  function automatic int unsigned lcg();
    seed = seed * 32'd1664525 + 32'd1013904223;
    return seed >> 8;
  endfunction

  initial begin
    int first_random, first_offset;

    // sweep, random inputs, then sweeps with coarse errors of 15 LSB
    for (int k = 0; k < 256; k++) begin
      stim_x[n_stim] = k + 0.5; stim_set[n_stim] = 0; n_stim++;
    end
    first_random = n_stim;
    for (int k = 0; k < 200; k++) begin
      stim_x[n_stim] = (lcg() % 256000 + 0.5) / 1000.0; stim_set[n_stim] = 0; n_stim++;
    end
    first_offset = n_stim;
    for (int s = 1; s <= 2; s++)
      for (int k = 0; k < 256; k++) begin
        stim_x[n_stim] = k + 0.5; stim_set[n_stim] = s; n_stim++;
      end
    apply_offsets(0);
    vin = stim_x[0];

    #(period * 2.3);
    rst_n = 1'b1;
    restart(1'b0);

    wait (idx >= n_stim - 1);
    wait_codes(1);
    $display("codes: %0d checked (%0d sweep, %0d random, %0d with coarse errors)",
             codes_checked, first_random, first_offset - first_random, n_stim - first_offset);

    for (int cycle = 0; cycle < 10; cycle++) begin
      power_down_case(cycle, 1'b0);
      power_down_case(cycle, 1'b1);
    end
    $display("power-down: %0d cases, pd raised in every cycle, clock stopped high and low", powerdowns);

    listen_case(5);
    listen_case(0);
    listen_case(9);
    listen_case(3);
    power_down_case(6, 1'b1);   // wake in listen mode
    listen_case(8);
    $display("listen: %0d changes applied", listen_changes);

    reset_case(1'b0);
    reset_case(1'b1);
    reset_case(1'b0);
    $display("reset: 3 cases");

    $display("conversions checked = %0d, blanked = %0d, wrong codes = %0d", codes_checked, blanked, code_errors);
    $display("failures = %0d", failures);
    $finish;
  end

  // A stuck sequence is a failure.
  initial begin
    #2ms;
    fail("time limit");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
