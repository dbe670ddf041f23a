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

  output logic [3:0]  p,
  output logic        stopping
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

  assign sum1 = {1'b0, accumulator1} + f_value;
  assign sum2 = {1'b0, accumulator2} + {1'b0, accumulator1};

  // ---------------------------------------------------------------- stop, MASH part
  // After a register stop the MASH deficit from N = 30 follows the remaining
  // area over 512 down to HANDOVER_DEFICIT and holds there. The frame part
  // then takes over once the MASH residue (divisions sent less divisions
  // asked) is within RESIDUE_WINDOW of zero, so no phase step is left behind.
  localparam int          FRAME            = 100;
  localparam logic [14:0] HANDOVER_DEFICIT = 15'(16384 >> RAMP_SHIFT);
  localparam int          RESIDUE_WINDOW   = 64;
  localparam int          EVENT_BITS       = 9;

  logic [23:0] area;
  logic [23:0] area_start;
  logic [14:0] area_deficit;
  logic [14:0] start_deficit;
  logic [14:0] top_deficit;
  logic        residue_small;

  function automatic logic [14:0] ramp_deficit(input logic [23:0] remaining);
    logic [23:0] proportional;
    proportional = (remaining + 24'((1 << RAMP_SHIFT) - 1)) >> RAMP_SHIFT;
    if (proportional > 24'(HANDOVER_DEFICIT))
      return 15'(proportional);
    return HANDOVER_DEFICIT;
  endfunction

  function automatic logic [23:0] area_after(input logic [23:0] remaining, input logic [14:0] deficit);
    if (remaining > 24'(deficit))
      return remaining - 24'(deficit);
    return 24'd0;
  endfunction

  assign top_deficit   = F_FULL - {1'b0, f_top};
  assign area_start    = {top_deficit, 9'd0};
  assign area_deficit  = ramp_deficit(area);
  assign start_deficit = ramp_deficit(area_start);

  // The residue is 1 - acc1/16384 - carry 1 + carry 2 divisions.
  always_comb begin
    if (carry1_delayed && !carry2_delayed)
      residue_small = (accumulator1 < 14'(RESIDUE_WINDOW));
    else if (carry1_delayed || !carry2_delayed)
      residue_small = (accumulator1 > 14'(16384 - RESIDUE_WINDOW));
    else
      residue_small = 1'b0;
  end

  // ---------------------------------------------------------------- stop, frame part
  // The frame part removes exactly one more division, as 100 events of a
  // hundredth each. An event lowers the divider phase by one division in the
  // slot of the present cycle and in that slot of every later 100-cycle
  // frame, so the 1 us average sees each event as one step of a hundredth
  // and never sees the frame pattern. A slot is lowered only once, and an
  // event due in a lowered slot waits for the next free one. With every slot
  // lowered the pattern is flat again, one division below, and N = 30 takes
  // over.
  //
  // The event rate decays with the 512-cycle time constant of the MASH part
  // until TAIL_EVENTS are left. Their spacing (in sixteenths of a cycle) then
  // grows by 3/32 an event, counted from the last event placed, because the
  // loop overshoots each event by about a quarter and a rate that keeps
  // falling exponentially piles those overshoots up as the events thin out.
  localparam int          TAIL_EVENTS  = 20;
  localparam logic [13:0] TAIL_SPACING = 14'((512 << 4) / TAIL_EVENTS);

  logic                  framing;
  logic [FRAME-1:0]      lowered;
  logic [6:0]            filled;
  logic                  previous_low;
  logic [EVENT_BITS+6:0] events_left;
  logic [EVENT_BITS-1:0] event_fraction;
  logic [2:0]            pending;
  logic [6:0]            generated;
  logic                  tail;
  logic [13:0]           spacing;
  logic [13:0]           elapsed;

  logic [EVENT_BITS+6:0] event_step;
  logic [EVENT_BITS:0]   event_sum;
  logic [13:0]           elapsed_next;
  logic                  tail_event;
  logic                  new_event;
  logic [3:0]            due;
  logic                  place;
  logic                  slot_low;
  logic [7:0]            filled_next;
  logic                  full;
  logic                  frame_done;

  assign event_step   = (events_left + (EVENT_BITS+7)'((1 << RAMP_SHIFT) - 1)) >> RAMP_SHIFT;
  assign event_sum    = {1'b0, event_fraction} + event_step[EVENT_BITS:0];
  assign elapsed_next = elapsed + 14'd16;
  assign tail_event   = (pending == 3'd0) && (elapsed_next >= spacing) && (generated != 7'(FRAME));
  assign new_event    = tail ? tail_event : event_sum[EVENT_BITS];
  assign due          = {1'b0, pending} + {3'd0, new_event};
  assign place        = (due != 4'd0) && !lowered[0];
  assign slot_low     = lowered[0] || place;
  assign filled_next  = {1'b0, filled} + {7'd0, place};
  assign full         = (filled_next == 8'(FRAME));
  assign frame_done   = (generated == 7'(FRAME)) && (pending == 3'd0) && (filled == 7'd0) &&
                        !previous_low;

  assign stopping = (mode == RAMP);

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
      framing        <= 1'b0;
      lowered        <= '0;
      filled         <= 7'd0;
      previous_low   <= 1'b0;
      events_left    <= '0;
      event_fraction <= '0;
      pending        <= 3'd0;
      generated      <= 7'd0;
      tail           <= 1'b0;
      spacing        <= 14'd0;
      elapsed        <= 14'd0;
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
      framing        <= 1'b0;
      lowered        <= '0;
      filled         <= 7'd0;
      previous_low   <= 1'b0;
      events_left    <= '0;
      event_fraction <= '0;
      pending        <= 3'd0;
      generated      <= 7'd0;
      tail           <= 1'b0;
      spacing        <= 14'd0;
      elapsed        <= 14'd0;
      p              <= P_OFF;
    end else if (framing) begin

      // frame part of a stop, with any start held in the slope modulator
      if (frame_done) begin
        mode    <= IDLE;
        framing <= 1'b0;
        p       <= P_OFF;
      end else begin
        events_left    <= events_left - event_step;
        event_fraction <= event_sum[EVENT_BITS-1:0];
        pending        <= 3'(due - {3'd0, place});
        generated      <= generated + {6'd0, new_event};

        // spacing of the last events
        if (!tail && new_event && generated == 7'(FRAME - TAIL_EVENTS - 1)) begin
          tail    <= 1'b1;
          spacing <= TAIL_SPACING;
          elapsed <= 14'd0;
        end else if (tail) begin
          if (place)
            elapsed <= 14'd0;
          else if (pending == 3'd0)
            elapsed <= elapsed_next;
          if (tail_event)
            spacing <= spacing + (spacing >> 4) + (spacing >> 5);
        end
        lowered        <= full ? '0 : {slot_low, lowered[FRAME-1:1]};
        filled         <= full ? 7'd0 : filled_next[6:0];
        previous_low   <= slot_low && !full;
        p              <= P_OFF - {3'd0, slot_low && !full} + {3'd0, previous_low} - {3'd0, full};
      end

    end else begin

      // F for the next cycle
      if (mode == RAMP) begin
        f_value <= F_FULL - area_deficit;
        area    <= area_after(area, area_deficit);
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
        area    <= area_after(area_start, start_deficit);
      end

      mash_on <= (mode == RUN) || (mode == RAMP);

      // MASH, handing over to the frame part at the held deficit
      if (mode == RAMP && f_value == F_FULL - HANDOVER_DEFICIT && residue_small &&
          !(arrived && hold_run)) begin
        framing        <= 1'b1;
        f_value        <= F_FULL;
        area           <= 24'd0;
        accumulator1   <= 14'd0;
        accumulator2   <= 14'd0;
        carry1_delayed <= 1'b1;
        carry2_delayed <= 1'b0;
        lowered        <= '0;
        filled         <= 7'd0;
        previous_low   <= 1'b0;
        events_left    <= (EVENT_BITS+7)'(FRAME << EVENT_BITS);
        event_fraction <= '0;
        pending        <= 3'd0;
        generated      <= 7'd0;
        tail           <= 1'b0;
        spacing        <= 14'd0;
        elapsed        <= 14'd0;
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
