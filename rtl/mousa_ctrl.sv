// Conversion controller of MOUSA: sampling, coarse flash, six-step fine SAR and output code.
module mousa_ctrl (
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

  localparam int unsigned BLANK_FAST   = 2;  // 0.5 us at 4 MS/s, vbias settled (wake run)
  localparam int unsigned BLANK_LISTEN = 1;  // 2 us at 500 kS/s

  // SYNCHRONISERS
  logic pd_meta, pd_sync;
  logic listen_meta, listen_sync;

  // pd_sync resets high, so the core stays powered down through reset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd_meta     <= 1'b1;
      pd_sync     <= 1'b1;
      listen_meta <= 1'b0;
      listen_sync <= 1'b0;
    end else begin
      pd_meta     <= pd;
      pd_sync     <= pd_meta;
      listen_meta <= listen;
      listen_sync <= listen_meta;
    end
  end

  // SEQUENCE
  logic       active;
  logic [3:0] cycle;
  logic       sample_rise;   // r0 to r2
  logic       sample_fall;   // f9 to f0, negedge
  logic       cclk_enable;   // cycle 2
  logic       fclk_enable;   // cycles 3 to 8
  logic [5:0] msbp_state, msbn_state;
  wire  [4:0] lsbp_state, lsbn_state;   // one flop pair a gate, below
  logic [1:0] blank;

  logic [3:0] next_cycle;
  logic [2:0] coarse_count;
  logic [7:0] code;

  assign next_cycle = (cycle == 4'd9) ? 4'd0 : cycle + 4'd1;

  always_comb begin
    coarse_count = 3'd0;
    for (int j = 0; j < 6; j++)
      coarse_count = coarse_count + {2'b00, msbp_state[j]};
  end

  // A bubble in the thermometer code costs nothing because the ones are counted.
  assign code = {coarse_count, 5'b00000} + {2'b00, lsbp_state, f};

  // CLOCK GATES
  // A group's clock runs only on the edges where the group can change, enabled one cycle
  // ahead from the counter. Every gate but the code gate is also open while the controller
  // is powered down or starting, because those branches clear the switches and the strobe
  // enables and load the blanking count on edges where the counter is held at 9. No group
  // has more than eight flops, so each gate drives its group without a tree.
  logic       idle, deliver;
  logic       enable_clk, msbp_clk, msbn_clk, count_clk, code_clk;
  logic [4:0] lsb_clk;

  assign idle    = pd_sync | ~active;
  assign deliver = active & ~pd_sync & next_cycle == 4'd9 & listen_sync == listen_core & blank == 2'd0;

  mousa_clock_gate strobe_gate (
    .clk    (clk),
    .enable (idle | next_cycle == 4'd0 | next_cycle == 4'd2 | next_cycle == 4'd3 | next_cycle == 4'd9),
    .gclk   (enable_clk)
  );

  mousa_clock_gate msbp_gate (
    .clk    (clk),
    .enable (idle | next_cycle == 4'd3 | next_cycle == 4'd9),
    .gclk   (msbp_clk)
  );

  mousa_clock_gate msbn_gate (
    .clk    (clk),
    .enable (idle | next_cycle == 4'd3 | next_cycle == 4'd9),
    .gclk   (msbn_clk)
  );

  // fine group i is decided at r(8 - i)
  for (genvar i = 0; i < 5; i++) begin : g_lsb_gate
    mousa_clock_gate lsb_gate (
      .clk    (clk),
      .enable (idle | next_cycle == 4'(8 - i) | next_cycle == 4'd9),
      .gclk   (lsb_clk[i])
    );
  end

  mousa_clock_gate count_gate (
    .clk    (clk),
    .enable (idle | next_cycle == 4'd9),
    .gclk   (count_clk)
  );

  // dout changes only with a good conversion, never in the power-down or start branches
  mousa_clock_gate code_gate (
    .clk    (clk),
    .enable (deliver),
    .gclk   (code_clk)
  );

  // COUNTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active <= 1'b0;
      cycle  <= 4'd9;
    end else if (pd_sync) begin
      active <= 1'b0;
      cycle  <= 4'd9;
    end else if (!active) begin
      // Start through one cycle 9 with nothing to read, so the first conversion tracks for 2.5 cycles too.
      active <= 1'b1;
      cycle  <= 4'd9;
    end else begin
      cycle <= next_cycle;
    end
  end

  // STROBE ENABLES AND VALID
  // valid falls on the edge after the one that raised it.
  always_ff @(posedge enable_clk or negedge rst_n) begin
    if (!rst_n) begin
      sample_rise <= 1'b0;
      cclk_enable <= 1'b0;
      fclk_enable <= 1'b0;
      valid       <= 1'b0;
    end else if (pd_sync) begin
      sample_rise <= 1'b0;
      cclk_enable <= 1'b0;
      fclk_enable <= 1'b0;
      valid       <= 1'b0;
    end else if (active) begin
      valid <= deliver;

      case (next_cycle)
        4'd0: sample_rise <= 1'b1;

        4'd2: begin
          sample_rise <= 1'b0;
          cclk_enable <= 1'b1;
        end

        4'd3: begin
          cclk_enable <= 1'b0;
          fclk_enable <= 1'b1;
        end

        4'd9: fclk_enable <= 1'b0;

        default: ;
      endcase
    end
  end

  // COARSE DECISION ONTO THE MSB GROUPS
  // at r3, and every bottom plate back to vrefp at r9
  always_ff @(posedge msbp_clk or negedge rst_n) begin
    if (!rst_n) begin
      msbp_state <= '0;
    end else if (pd_sync) begin
      msbp_state <= '0;
    end else if (active) begin
      if (next_cycle == 4'd3) msbp_state <= c;
      else if (next_cycle == 4'd9) msbp_state <= '0;
    end
  end

  always_ff @(posedge msbn_clk or negedge rst_n) begin
    if (!rst_n) begin
      msbn_state <= '0;
    end else if (pd_sync) begin
      msbn_state <= '0;
    end else if (active) begin
      if (next_cycle == 4'd3) msbn_state <= ~c;
      else if (next_cycle == 4'd9) msbn_state <= '0;
    end
  end

  // FINE BITS
  // b5 to b1 onto the 16 Cu group at r4 down to the 1 Cu group at r8
  for (genvar i = 0; i < 5; i++) begin : g_lsb
    logic p_state, n_state;

    always_ff @(posedge lsb_clk[i] or negedge rst_n) begin
      if (!rst_n) begin
        p_state <= 1'b0;
        n_state <= 1'b0;
      end else if (pd_sync) begin
        p_state <= 1'b0;
        n_state <= 1'b0;
      end else if (active) begin
        if (next_cycle == 4'(8 - i)) begin
          p_state <= f;
          n_state <= ~f;
        end else if (next_cycle == 4'd9) begin
          p_state <= 1'b0;
          n_state <= 1'b0;
        end
      end
    end

    assign lsbp_state[i] = p_state;
    assign lsbn_state[i] = n_state;
  end

  // BLANKING AND LISTEN
  // loaded after a start or a change of listen, counted down at r9
  always_ff @(posedge count_clk or negedge rst_n) begin
    if (!rst_n) begin
      listen_core <= 1'b0;
      blank       <= 2'(BLANK_FAST);
    end else if (pd_sync) begin
      listen_core <= listen_sync;
    end else if (!active) begin
      listen_core <= listen_sync;
      blank       <= listen_sync ? 2'(BLANK_LISTEN) : 2'(BLANK_FAST);
    end else if (next_cycle == 4'd9) begin
      if (listen_sync != listen_core) begin
        listen_core <= listen_sync;
        blank       <= listen_sync ? 2'(BLANK_LISTEN) : 2'(BLANK_FAST);
      end else if (blank != 2'd0) begin
        blank <= blank - 2'd1;
      end
    end
  end

  // OUTPUT CODE
  // b0 is read at r9 along with the code
  always_ff @(posedge code_clk or negedge rst_n) begin
    if (!rst_n)       dout <= '0;
    else if (deliver) dout <= code;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) sample_fall <= 1'b0;
    else        sample_fall <= active && cycle == 4'd9 && !pd_sync;
  end

  // ANALOG CLOCKS
  // Timing exception: clk is data here. Each enable and pd_sync change just after a rising
  // edge while ~clk is low, so cclk and fclk are glitch-free half-cycle pulses from fn to r(n+1).
  logic strobe_clk;

  mousa_strobe_clock strobe_clock (
    .clk        (clk),
    .pd         (pd_sync),
    .strobe_clk (strobe_clk)
  );

  assign cclk = cclk_enable & strobe_clk;
  assign fclk = fclk_enable & strobe_clk;

  // Timing exception: sample_fall (negedge) covers r0, where sample_rise (posedge) takes over,
  // so sample has no glitch at the conversion boundary.
  assign sample = (sample_fall | sample_rise) & ~pd_sync;

  // SWITCHES AND POWER-DOWN
  // pd_sync clears the switches at once. A runt is possible only when a group would have gone
  // down on the same edge, in a conversion that is then abandoned.
  assign msbp    = msbp_state & {6{~pd_sync}};
  assign msbn    = msbn_state & {6{~pd_sync}};
  assign lsbp    = lsbp_state & {5{~pd_sync}};
  assign lsbn    = lsbn_state & {5{~pd_sync}};
  assign pd_core = pd_sync;

endmodule

// Clock gate: the enable is latched while clk is low, so gclk has no glitch.
module mousa_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gclk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gclk));
`else
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gclk = clk & enable_latched;
`endif

endmodule

// Strobe clock: clk inverted and held low in power-down.
module mousa_strobe_clock (
  input  logic clk,
  input  logic pd,
  output logic strobe_clk
);

// One kit gate in synthesis, so that strobe_clk stays a net of its own, which the tree
// builder leaves unbuffered (flow/pre_cts.tcl). Mapped freely, the clock went straight into
// each strobe gate, and the builder then skipped the whole clock.
`ifdef SYNTHESIS
  sg13g2_nor2_1 gate (.A(clk), .B(pd), .Y(strobe_clk));
`else
  assign strobe_clk = ~(clk | pd);
`endif

endmodule
