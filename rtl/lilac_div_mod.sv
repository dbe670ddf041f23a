// ----------------------------------------------------------------------------
// lilac_div_mod.sv
// Profile counter and MASH 1-1 driving the divider
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module lilac_div_mod #(
  parameter int ALPHA      = 1,
  parameter int BETA       = 3,
  parameter int RAMP_SHIFT = 9,
  parameter int RAMP_FLOOR = 5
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
  logic [14:0]        f_value;
  logic signed [16:0] difference;

  always_comb begin
    if (hold_mode && !hold_triangular)
      step = 24'(BETA) * $signed({12'd0, hold_d});
    else
      step = 24'(ALPHA) * $signed({12'd0, hold_d});
  end

  assign profile_next = hold_falling ? 25'(profile) + 25'(step) : 25'(profile) - 25'(step);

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
  logic        idle_equivalent;

  assign sum1 = {1'b0, accumulator1} + f_value;
  assign sum2 = {1'b0, accumulator2} + {1'b0, accumulator1};

  // ---------------------------------------------------------------- stop ramp
  // After a register stop the deficit from N = 30 is the remaining ramp area
  // over 512, so it decays with a 5 us time constant, far below the loop
  // bandwidth, and the output frequency rises to nominal from below. The
  // starting area is the smallest at or above 512 times the F_top deficit
  // that equals the first accumulator modulo 16384. The accumulator then
  // reaches exactly 0 as the area runs out, so fixed N = 30 takes over with
  // no residue left to flush and no phase step at the hand-off.
  logic [23:0] area;
  logic [23:0] area_start;
  logic [14:0] area_deficit;
  logic [14:0] start_deficit;
  logic [14:0] top_deficit;

  // The deficit stays at 5 LSB (10 ppm) until the area runs out, because the
  // MASH noise moves the 1 us average by about 10 ppm while it still runs.
  function automatic logic [14:0] ramp_deficit(input logic [23:0] remaining);
    logic [23:0] proportional;
    proportional = (remaining + 24'((1 << RAMP_SHIFT) - 1)) >> RAMP_SHIFT;
    if (proportional >= 24'(RAMP_FLOOR))
      return 15'(proportional);
    else if (remaining >= 24'(RAMP_FLOOR))
      return 15'(RAMP_FLOOR);
    else
      return 15'(remaining);
  endfunction

  assign area_deficit  = ramp_deficit(area);
  assign top_deficit   = F_FULL - {1'b0, f_top};
  assign area_start    = {top_deficit, 9'd0}
                         + {10'd0, 14'(sum1[13:0] - {top_deficit[4:0], 9'd0})};
  assign start_deficit = ramp_deficit(area_start);

  // ---------------------------------------------------------------- hand-off
  // The MASH at F = 16384 with the first accumulator empty, carry 1 set and
  // carry 2 clear sends exactly what fixed N = 30 sends.
  assign idle_equivalent = (area == 24'd0) && (f_value == F_FULL) && (accumulator1 == 14'd0) &&
                           carry1_delayed && !carry2_delayed;

  // ---------------------------------------------------------------- mode, profile and P
  // P leaves straight from these flip-flops
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      mode           <= IDLE;
      f_top          <= 14'd0;
      profile        <= 24'sd0;
      f_value        <= F_FULL;
      area           <= 24'd0;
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
      f_value        <= F_FULL;
      area           <= 24'd0;
      mash_on        <= 1'b0;
      accumulator1   <= 14'd0;
      accumulator2   <= 14'd0;
      carry1_delayed <= 1'b1;
      carry2_delayed <= 1'b0;
      p              <= P_OFF;
    end else begin

      // F for the next cycle
      if (mode == RAMP) begin
        f_value <= F_FULL - area_deficit;
        area    <= area - 24'(area_deficit);
      end else begin
        f_value <= {1'b0, f_profile[13:0]};
      end

      // crossing steps, starts and stops
      if (arrived && hold_run && mode != RUN) begin
        mode    <= RUN;
        f_top   <= hold_f_top;
        profile <= 24'sd0;
        area    <= 24'd0;
      end else if (arrived && hold_run) begin
        f_top <= hold_f_top;
        if (profile_next > 25'(PROFILE_MAX))
          profile <= PROFILE_MAX;
        else if (profile_next < 25'(PROFILE_MIN))
          profile <= PROFILE_MIN;
        else
          profile <= profile_next[23:0];
      end else if (arrived && mode == RUN) begin
        mode    <= RAMP;
        f_value <= F_FULL - start_deficit;
        area    <= area_start - 24'(start_deficit);
      end

      mash_on <= (mode == RUN) || (mode == RAMP);

      // MASH, handing over once it is in the idle state with the ramp done
      if (mode == RAMP && idle_equivalent && !(arrived && hold_run)) begin
        mode           <= IDLE;
        accumulator2   <= 14'd0;
        p              <= P_OFF;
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

endmodule
