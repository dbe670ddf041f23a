// ----------------------------------------------------------------------------
// lilac_div_mod.sv
// Profile counter and MASH 1-1 driving the divider
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module lilac_div_mod #(
  parameter int ALPHA = 1,
  parameter int BETA  = 3
) (
  input  logic        clk_div,
  input  logic        rst_n,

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

  localparam logic [3:0] P_OFF  = 4'd14;
  localparam logic [3:0] P_BASE = 4'd13;

  // ---------------------------------------------------------------- toggle synchronizer
  // Timing exception: toggle and bundle paths from clk_ref take a
  // set_max_delay of one clk_div period, not a false path. The bundle is
  // captured only on the edge that moves the toggle into the second stage,
  // when it has been stable for at least one clk_div cycle.
  //
  // A step lands at most four clk_div cycles after its toggle (one of them
  // for a late resolution of the first stage), and the next toggle comes
  // 40 ns later, so clk_div must stay above 75 MHz while spread runs.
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

  assign arrived = toggle_sync ^ toggle_seen;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      toggle_meta     <= 1'b0;
      toggle_sync     <= 1'b0;
      toggle_seen     <= 1'b0;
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

      if (toggle_meta ^ toggle_sync) begin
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
  logic        run;
  logic [13:0] f_top;
  logic [21:0] profile;
  logic [21:0] step;
  logic [13:0] f_value;
  logic signed [15:0] difference;

  always_comb begin
    if (hold_mode && !hold_triangular)
      step = 22'(BETA) * 22'(hold_d);
    else
      step = 22'(ALPHA) * 22'(hold_d);
  end

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      run     <= 1'b0;
      f_top   <= 14'd0;
      profile <= 22'd0;
    end else if (arrived) begin
      run     <= hold_run;
      f_top   <= hold_f_top;

      // start and stop markers move nothing
      if (!hold_run)
        profile <= 22'd0;
      else if (run)
        profile <= hold_falling ? profile + step : profile - step;
    end
  end

  // ---------------------------------------------------------------- F with saturation
  // F never exceeds F_top, so only the low end needs the clamp.
  assign difference = $signed({2'b00, f_top}) - $signed({2'b00, profile[21:8]});

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n)
      f_value <= 14'd0;
    else if (difference < 0)
      f_value <= 14'd0;
    else
      f_value <= difference[13:0];
  end

  // ---------------------------------------------------------------- MASH 1-1
  // The modulator starts one cycle after run so that its first input is the
  // F_top of the new settings. The second accumulator adds the registered
  // first sum, so carry 1 is delayed a cycle to stay aligned with carry 2.
  logic        mash_on;
  logic [13:0] accumulator1;
  logic [13:0] accumulator2;
  logic        carry1_delayed;
  logic        carry2_delayed;
  logic [14:0] sum1;
  logic [14:0] sum2;

  assign sum1 = {1'b0, accumulator1} + {1'b0, f_value};
  assign sum2 = {1'b0, accumulator2} + {1'b0, accumulator1};

  // P leaves straight from these flip-flops
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      mash_on        <= 1'b0;
      accumulator1   <= 14'd0;
      accumulator2   <= 14'd0;
      carry1_delayed <= 1'b0;
      carry2_delayed <= 1'b0;
      p              <= P_OFF;
    end else begin
      mash_on <= run;

      if (!mash_on) begin
        accumulator1   <= 14'd0;
        accumulator2   <= 14'd0;
        carry1_delayed <= 1'b0;
        carry2_delayed <= 1'b0;
        p              <= P_OFF;
      end else begin
        accumulator1   <= sum1[13:0];
        accumulator2   <= sum2[13:0];
        carry1_delayed <= sum1[14];
        carry2_delayed <= sum2[14];
        p              <= P_BASE + {3'd0, carry1_delayed} + {3'd0, sum2[14]} - {3'd0, carry2_delayed};
      end
    end
  end

endmodule
