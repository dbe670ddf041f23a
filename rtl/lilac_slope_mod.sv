// ----------------------------------------------------------------------------
// lilac_slope_mod.sv
// Spread profile slope modulator on the reference clock
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module lilac_slope_mod #(
  parameter int K = 200
) (
  input  logic        clk_ref,
  input  logic        rst_n,

  // spread allowed by the sequencer, and the shadow registers
  input  logic        allow,
  input  logic        spread_enable,
  input  logic        triangular,
  input  logic [11:0] d_hk,
  input  logic [11:0] d_tri,
  input  logic [13:0] f_top,

  // crossing to clk_div
  output logic        toggle,
  output logic        bundle_run,
  output logic        bundle_falling,
  output logic        bundle_mode,
  output logic        bundle_triangular,
  output logic [11:0] bundle_d,
  output logic [13:0] bundle_f_top
);

  localparam logic [7:0] TOP = 8'(K);

  // ---------------------------------------------------------------- slope clock enable
  logic [1:0] prescale;
  logic       tick;

  assign tick = (prescale == 2'd3);

  // ---------------------------------------------------------------- state
  logic        run;
  logic [7:0]  count;
  logic        down;
  logic        falling;
  logic [7:0]  accumulator;
  logic        active_triangular;
  logic [11:0] active_d;
  logic [13:0] active_f_top;

  logic [8:0]  sum;

  assign sum = {1'b0, accumulator} + {1'b0, count};

  // ---------------------------------------------------------------- counter, mode and crossing
  // The mode and settings are registered with the toggle and held for a whole
  // slope clock, so they are stable while the toggle passes the clk_div
  // synchronizer.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      prescale          <= 2'd0;
      run               <= 1'b0;
      count             <= TOP;
      down              <= 1'b1;
      falling           <= 1'b1;
      accumulator       <= 8'd0;
      active_triangular <= 1'b0;
      active_d          <= 12'd0;
      active_f_top      <= 14'd0;
      toggle            <= 1'b0;
      bundle_run        <= 1'b0;
      bundle_falling    <= 1'b1;
      bundle_mode       <= 1'b0;
      bundle_triangular <= 1'b0;
      bundle_d          <= 12'd0;
      bundle_f_top      <= 14'd0;
    end else if (!allow) begin
      // Loss of lock stops the profile at once. The division modulator is
      // cleared by the same request, so no stop marker is sent.
      prescale    <= prescale + 2'd1;
      run         <= 1'b0;
      count       <= TOP;
      down        <= 1'b1;
      falling     <= 1'b1;
      accumulator <= 8'd0;
      bundle_run  <= 1'b0;
    end else begin
      prescale <= prescale + 2'd1;

      if (tick) begin
        if (run) begin
          // step for the present count
          toggle            <= ~toggle;
          bundle_run        <= 1'b1;
          bundle_falling    <= falling;
          bundle_mode       <= sum[8];
          bundle_triangular <= active_triangular;
          bundle_d          <= active_d;
          bundle_f_top      <= active_f_top;

          // count K down to 0 and back up
          if (down) begin
            count       <= count - 8'd1;
            down        <= (count != 8'd1);
            accumulator <= sum[7:0];
          end else if (count != TOP - 8'd1) begin
            count       <= count + 8'd1;
            accumulator <= sum[7:0];
          end else begin
            // Sign flip. The accumulator is cleared here because K*K/256 is
            // not whole, and a carried remainder would let the odd beta step
            // fall on one sign and walk the profile.
            count       <= TOP;
            down        <= 1'b1;
            falling     <= ~falling;
            accumulator <= 8'd0;

            // top cusp takes up the shadow registers
            if (!falling) begin
              run               <= spread_enable;
              active_triangular <= triangular;
              active_d          <= triangular ? d_tri : d_hk;
              active_f_top      <= f_top;
            end
          end

        end else if (bundle_run) begin
          // stop marker
          toggle     <= ~toggle;
          bundle_run <= 1'b0;

        end else if (spread_enable) begin
          // start marker, one slope clock at F_top before the first step
          run               <= 1'b1;
          active_triangular <= triangular;
          active_d          <= triangular ? d_tri : d_hk;
          active_f_top      <= f_top;
          toggle            <= ~toggle;
          bundle_run        <= 1'b1;
          bundle_falling    <= 1'b1;
          bundle_mode       <= 1'b0;
          bundle_triangular <= triangular;
          bundle_d          <= triangular ? d_tri : d_hk;
          bundle_f_top      <= f_top;
        end
      end
    end
  end

endmodule
