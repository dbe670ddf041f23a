// ----------------------------------------------------------------------------
// lilac_div_mod.sv
// Profile counter and MASH 1-1 driving the divider
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module lilac_div_mod #(
  parameter int ALPHA      = 1,
  parameter int BETA       = 3,
  parameter int RAMP_SHIFT = 9
) (
  input  logic        clk_div,
  input  logic        rst_n,

  // spread handshake, level from clk_ref
  input  logic        spread_request,
  output logic        spread_ready,

  // crossing from clk_ref
  input  logic        toggle,
  input  logic        bundle_run,
  input  logic        bundle_falling,
  input  logic        bundle_mode,
  input  logic        bundle_triangular,
  input  logic [11:0] bundle_d,
  input  logic [13:0] bundle_f_top,

  output logic [3:0]  p
);

  localparam logic [3:0]  P_OFF  = 4'd14;
  localparam logic [3:0]  P_BASE = 4'd13;
  localparam logic [14:0] F_FULL = 15'd16384;

  localparam logic [1:0] IDLE  = 2'd0;
  localparam logic [1:0] RUN   = 2'd1;
  localparam logic [1:0] RAMP  = 2'd2;
  localparam logic [1:0] FLUSH = 2'd3;

  logic [1:0] mode;

  // ---------------------------------------------------------------- spread handshake
  // Ready drops in the same edge that forces P to 14, so clk_ref sees it low
  // only once N = 30 holds.
  logic enable_meta;
  logic enable_sync;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      enable_meta  <= 1'b0;
      enable_sync  <= 1'b0;
      spread_ready <= 1'b0;
    end else begin
      enable_meta  <= spread_request;
      enable_sync  <= enable_meta;
      spread_ready <= enable_sync;
    end
  end

  // ---------------------------------------------------------------- toggle synchronizer
  // Timing exception: toggle and bundle paths from clk_ref take a
  // set_max_delay of one clk_div period, not a false path. The bundle is
  // captured on the change of the second stage, at most three clk_div cycles
  // after its toggle and before the next bundle 40 ns later, so clk_div must
  // stay above 75 MHz while spread runs.
  logic toggle_meta;
  logic toggle_sync;
  logic toggle_seen;
  logic arrived;

  logic        hold_run;
  logic        hold_falling;
  logic        hold_mode;
  logic        hold_triangular;
  logic [11:0] hold_d;
  logic [13:0] hold_f_top;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      toggle_meta     <= 1'b0;
      toggle_sync     <= 1'b0;
      toggle_seen     <= 1'b0;
      arrived         <= 1'b0;
      hold_run        <= 1'b0;
      hold_falling    <= 1'b1;
      hold_mode       <= 1'b0;
      hold_triangular <= 1'b0;
      hold_d          <= 12'd0;
      hold_f_top      <= 14'd0;
    end else begin
      toggle_meta <= toggle;
      toggle_sync <= toggle_meta;
      toggle_seen <= toggle_sync;
      arrived     <= enable_sync && (toggle_sync ^ toggle_seen);

      if (toggle_sync ^ toggle_seen) begin
        hold_run        <= bundle_run;
        hold_falling    <= bundle_falling;
        hold_mode       <= bundle_mode;
        hold_triangular <= bundle_triangular;
        hold_d          <= bundle_d;
        hold_f_top      <= bundle_f_top;
      end
    end
  end

  // ---------------------------------------------------------------- profile counter
  // The counter integrates D for every unit of profile step, so it holds the
  // unit count times D with 8 fractional bits and F needs no multiplier.
  localparam logic signed [23:0] PROFILE_MAX = 24'sh7fffff;
  localparam logic signed [23:0] PROFILE_MIN = -24'sh7fffff;

  logic [13:0]        f_top;
  logic signed [23:0] profile;
  logic signed [23:0] step;
  logic signed [24:0] profile_next;
  logic [13:0]        f_value;
  logic signed [16:0] difference;

  always_comb begin
    if (hold_mode && !hold_triangular)
      step = 24'(BETA) * $signed({12'd0, hold_d});
    else
      step = 24'(ALPHA) * $signed({12'd0, hold_d});
  end

  assign profile_next = hold_falling ? 25'(profile) + 25'(step) : 25'(profile) - 25'(step);

  // ---------------------------------------------------------------- stop ramp
  // After a register stop the deficit from N = 30 decays by 1/512 a cycle
  // (5 us), well below the loop bandwidth, so the output frequency rises to
  // nominal from below. The extra 1/256 LSB a cycle ends the ramp.
  logic [22:0] deficit;
  logic [13:0] ramp_f;
  logic        ramp_settled;

  assign ramp_f = (deficit == 23'd0) ? 14'd16383
                                     : 14'(15'd16384 - 15'((deficit + 23'd255) >> 8));

  // ---------------------------------------------------------------- F with saturation
  logic signed [16:0] f_profile;

  assign difference = $signed({3'b000, f_top}) - 17'(profile >>> 8);

  always_comb begin
    if (difference < 0)
      f_profile = 17'sd0;
    else if (difference > 17'sd16383)
      f_profile = 17'sd16383;
    else
      f_profile = difference;
  end

  // ---------------------------------------------------------------- MASH 1-1
  // The idle state is the MASH at F = 16384 (carry 1 every cycle), so a start
  // leaves no missing carry and no phase step. The second accumulator adds
  // the registered first sum, so carry 1 is delayed a cycle to stay aligned
  // with carry 2.
  logic        mash_on;
  logic [13:0] accumulator1;
  logic [13:0] accumulator2;
  logic        carry1_delayed;
  logic        carry2_delayed;
  logic [14:0] sum1;
  logic [14:0] sum2;

  assign sum1 = {1'b0, accumulator1} + {1'b0, f_value};
  assign sum2 = {1'b0, accumulator2} + {1'b0, accumulator1};

  // ---------------------------------------------------------------- hand-off residue
  // Divisions sent less those asked for, in 1/16384, with the MASH's
  // two-cycle latency. Fixed N = 30 takes over only once this lies in
  // (-16384, 0], so the loop drops at most one output cycle and never gains
  // one. Each flush cycle moves it by exactly one division.
  logic signed [17:0] residue;
  logic signed [17:0] residue_now;

  assign residue_now = $signed({3'd0, carry2_delayed, 14'd0}) - $signed({3'd0, carry1_delayed, 14'd0})
                       + $signed({4'd0, f_value}) - $signed({4'd0, accumulator1});

  // ---------------------------------------------------------------- mode, profile and P
  // P leaves straight from these flip-flops
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      mode           <= IDLE;
      f_top          <= 14'd0;
      profile        <= 24'sd0;
      f_value        <= 14'd0;
      deficit        <= 23'd0;
      ramp_settled   <= 1'b0;
      residue        <= 18'sd0;
      mash_on        <= 1'b0;
      accumulator1   <= 14'd0;
      accumulator2   <= 14'd0;
      carry1_delayed <= 1'b1;
      carry2_delayed <= 1'b0;
      p              <= P_OFF;
    end else if (!enable_sync) begin
      // loss of lock or calibration: stop at once
      mode           <= IDLE;
      profile        <= 24'sd0;
      deficit        <= 23'd0;
      ramp_settled   <= 1'b0;
      residue        <= 18'sd0;
      mash_on        <= 1'b0;
      accumulator1   <= 14'd0;
      accumulator2   <= 14'd0;
      carry1_delayed <= 1'b1;
      carry2_delayed <= 1'b0;
      p              <= P_OFF;
    end else begin

      // F for the next cycle
      if (mode == RAMP)
        f_value <= ramp_f;
      else
        f_value <= f_profile[13:0];

      // crossing steps, starts and stops
      if (arrived && hold_run && mode != RUN) begin
        mode    <= RUN;
        f_top   <= hold_f_top;
        profile <= 24'sd0;
      end else if (arrived && hold_run) begin
        f_top <= hold_f_top;
        if (profile_next > 25'(PROFILE_MAX))
          profile <= PROFILE_MAX;
        else if (profile_next < 25'(PROFILE_MIN))
          profile <= PROFILE_MIN;
        else
          profile <= profile_next[23:0];
      end else if (arrived && mode == RUN) begin
        mode         <= RAMP;
        deficit      <= 23'(F_FULL - {1'b0, f_top}) << 8;
        ramp_settled <= 1'b0;
      end

      if (mode == RAMP) begin
        if (deficit > ((deficit >> RAMP_SHIFT) + 23'd1))
          deficit <= deficit - (deficit >> RAMP_SHIFT) - 23'd1;
        else
          deficit <= 23'd0;
        ramp_settled <= (deficit == 23'd0) && (f_value == 14'd16383);
      end

      mash_on <= (mode == RUN) || (mode == RAMP);

      // MASH, or the flush once the ramp has settled
      if (mode == RAMP && ramp_settled && !(arrived && hold_run)) begin
        flush(residue_now);
      end else if (mode == FLUSH && !(arrived && hold_run)) begin
        flush(residue);
      end else if (mash_on && mode != IDLE) begin
        accumulator1   <= sum1[13:0];
        accumulator2   <= sum2[13:0];
        carry1_delayed <= sum1[14];
        carry2_delayed <= sum2[14];
        p              <= P_BASE + {3'd0, carry1_delayed} + {3'd0, sum2[14]} - {3'd0, carry2_delayed};
      end else begin
        accumulator1   <= 14'd0;
        accumulator2   <= 14'd0;
        carry1_delayed <= 1'b1;
        carry2_delayed <= 1'b0;
        p              <= P_OFF;
      end
    end
  end

  // ---------------------------------------------------------------- flush step
  task automatic flush(input logic signed [17:0] value);
    accumulator1   <= 14'd0;
    accumulator2   <= 14'd0;
    carry1_delayed <= 1'b1;
    carry2_delayed <= 1'b0;
    mash_on        <= 1'b0;
    if (value > 18'sd0) begin
      p       <= P_OFF - 4'd1;
      residue <= value - 18'sd16384;
      mode    <= FLUSH;
    end else if (value <= -18'sd16384) begin
      p       <= P_OFF + 4'd1;
      residue <= value + 18'sd16384;
      mode    <= FLUSH;
    end else begin
      p       <= P_OFF;
      residue <= 18'sd0;
      mode    <= IDLE;
    end
  endtask

endmodule
