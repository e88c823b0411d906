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
  logic [4:0] lsbp_state, lsbn_state;
  logic [3:0] blank;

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

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active      <= 1'b0;
      cycle       <= 4'd9;
      sample_rise <= 1'b0;
      cclk_enable <= 1'b0;
      fclk_enable <= 1'b0;
      msbp_state  <= '0;
      msbn_state  <= '0;
      lsbp_state  <= '0;
      lsbn_state  <= '0;
      listen_core <= 1'b0;
      blank       <= 4'(BLANK_FAST);
      dout        <= '0;
      valid       <= 1'b0;
    end else if (pd_sync) begin
      active      <= 1'b0;
      cycle       <= 4'd9;
      sample_rise <= 1'b0;
      cclk_enable <= 1'b0;
      fclk_enable <= 1'b0;
      msbp_state  <= '0;
      msbn_state  <= '0;
      lsbp_state  <= '0;
      lsbn_state  <= '0;
      listen_core <= listen_sync;
      valid       <= 1'b0;
    end else if (!active) begin
      // Start through one cycle 9 with nothing to read, so the first conversion tracks for 2.5 cycles too.
      active      <= 1'b1;
      cycle       <= 4'd9;
      listen_core <= listen_sync;
      blank       <= listen_sync ? 4'(BLANK_LISTEN) : 4'(BLANK_FAST);
    end else begin
      cycle <= next_cycle;
      valid <= 1'b0;

      case (next_cycle)
        4'd0: sample_rise <= 1'b1;

        4'd2: begin
          sample_rise <= 1'b0;
          cclk_enable <= 1'b1;
        end

        // coarse decision onto the MSB groups
        4'd3: begin
          cclk_enable <= 1'b0;
          fclk_enable <= 1'b1;
          msbp_state  <= c;
          msbn_state  <= ~c;
        end

        // fine bits b5 to b1, group 16 Cu at r4 down to 1 Cu at r8
        4'd4, 4'd5, 4'd6, 4'd7, 4'd8: begin
          lsbp_state[3'd4 - 3'(next_cycle - 4'd4)] <= f;
          lsbn_state[3'd4 - 3'(next_cycle - 4'd4)] <= ~f;
        end

        // b0, output, bottom plates back to vrefp
        4'd9: begin
          fclk_enable <= 1'b0;
          msbp_state  <= '0;
          msbn_state  <= '0;
          lsbp_state  <= '0;
          lsbn_state  <= '0;

          if (listen_sync != listen_core) begin
            listen_core <= listen_sync;
            blank       <= listen_sync ? 4'(BLANK_LISTEN) : 4'(BLANK_FAST);
          end else if (blank != 4'd0) begin
            blank <= blank - 4'd1;
          end else begin
            dout  <= code;
            valid <= 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) sample_fall <= 1'b0;
    else        sample_fall <= active && cycle == 4'd9 && !pd_sync;
  end

  // ANALOG CLOCKS
  // Timing exception: clk is data here. Each enable and pd_sync change just after a rising
  // edge while ~clk is low, so cclk and fclk are glitch-free half-cycle pulses from fn to r(n+1).
  assign cclk = cclk_enable & ~clk & ~pd_sync;
  assign fclk = fclk_enable & ~clk & ~pd_sync;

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
