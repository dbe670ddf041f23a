// ----------------------------------------------------------------------------
// lilac_sequencer.sv
// Start-up calibration, pump trim and lock detection
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module lilac_sequencer #(
  parameter int BIAS_CYCLES    = 200,
  parameter int SETTLE_CYCLES  = 64,
  parameter int SEARCH_WINDOW  = 128,
  parameter int CHECK_WINDOW   = 1024,
  parameter int GAIN_WINDOW    = 1024,
  parameter int LOCK_WINDOW    = 512,
  parameter int LOCK_TIMEOUT   = 2000,
  parameter int TARGET_PPM     = 0,
  parameter int BAND_RANGE_PPM = 10000,
  parameter int TRIM_PRODUCT   = 1311,
  parameter int CODE_MIN       = 8,
  parameter int CODE_MAX       = 63
) (
  input  logic        clk,
  input  logic        rst_n,

  // controls
  input  logic        analog_enable,
  input  logic        manual,
  input  logic        recalibrate_enable,
  input  logic [1:0]  manual_force,
  input  logic [3:0]  manual_band,
  input  logic [5:0]  manual_trim,

  // window comparators, asynchronous
  input  logic        vctrl_low,
  input  logic        vctrl_high,

  // divided-clock counter
  output logic        request,
  input  logic        sampled,
  input  logic [15:0] snapshot,

  // spread handshake with clk_div
  output logic        spread_request,
  input  logic        spread_ready,
  output logic        spread_allow,

  // analog controls
  output logic [3:0]  band,
  output logic [5:0]  icp,
  output logic [1:0]  force_code,
  output logic        detector_enable,
  output logic        lock,

  // status
  output logic        lock_lost,
  output logic        calibration_done,
  output logic        calibration_failed,
  output logic        vctrl_outside,
  output logic [15:0] gain_count,
  output logic [3:0]  state_code
);

  // ---------------------------------------------------------------- constants
  localparam int SAMPLE = 16;

  localparam logic [1:0] FORCE_OFF  = 2'b00;
  localparam logic [1:0] FORCE_LOW  = 2'b01;
  localparam logic [1:0] FORCE_MID  = 2'b10;
  localparam logic [1:0] FORCE_HIGH = 2'b11;

  // Targets and limits in 1/256 of a count. The search aims at 3.000 GHz,
  // the top of the sweep, at the forced 0.9 V, so the sweep locks below
  // 0.9 V. At 1.71 V the window ends at 1.31 V, and the gain is lowest near
  // it, so the drift from -40 to 125 C needs more room above the lock point
  // than below it.
  localparam longint SEARCH_TARGET = longint'(SEARCH_WINDOW) * 256
                                     - longint'(SEARCH_WINDOW) * 256 * TARGET_PPM / 1000000;
  localparam longint CHECK_TARGET  = longint'(CHECK_WINDOW) * 256
                                     - longint'(CHECK_WINDOW) * 256 * TARGET_PPM / 1000000;
  localparam longint CHECK_RANGE   = longint'(CHECK_WINDOW) * 256 * BAND_RANGE_PPM / 1000000;

  // ---------------------------------------------------------------- states
  localparam logic [3:0] BIAS      = 4'd0;
  localparam logic [3:0] SEARCH    = 4'd1;
  localparam logic [3:0] CHECK     = 4'd2;
  localparam logic [3:0] NEIGHBOUR = 4'd3;
  localparam logic [3:0] GAIN_LOW  = 4'd4;
  localparam logic [3:0] GAIN_HIGH = 4'd5;
  localparam logic [3:0] TRIM      = 4'd6;
  localparam logic [3:0] ACQUIRE   = 4'd7;
  localparam logic [3:0] LOCKED    = 4'd8;
  localparam logic [3:0] HALT      = 4'd9;
  localparam logic [3:0] FAILED    = 4'd10;

  logic [3:0] state;

  assign state_code = state;

  // ---------------------------------------------------------------- comparator synchronizers
  logic [1:0] low_chain;
  logic [1:0] high_chain;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low_chain  <= 2'b00;
      high_chain <= 2'b00;
    end else begin
      low_chain  <= {low_chain[0], vctrl_low};
      high_chain <= {high_chain[0], vctrl_high};
    end
  end

  assign vctrl_outside = low_chain[1] | high_chain[1];

  // ---------------------------------------------------------------- spread ready synchronizer
  logic [1:0] ready_chain;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      ready_chain <= 2'b00;
    else
      ready_chain <= {ready_chain[0], spread_ready};
  end

  assign spread_request = (state == LOCKED);
  assign spread_allow   = spread_request & ready_chain[1];

  // ---------------------------------------------------------------- sampler
  // A request goes out every 16 cycles. One that has not come back by the
  // next tick marks a stall (divider stopped), and the following delta is
  // not used.
  logic [3:0]  phase;
  logic        outstanding;
  logic        skipped;
  logic        pair_ok;
  logic        stall;
  logic [15:0] previous;
  logic        previous_valid;
  logic        delta_valid;
  logic [15:0] delta;

  assign stall       = (phase == 4'd15) && outstanding;
  assign delta       = snapshot - previous;
  assign delta_valid = sampled && previous_valid && pair_ok;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase          <= 4'd0;
      outstanding    <= 1'b0;
      skipped        <= 1'b0;
      pair_ok        <= 1'b0;
      request        <= 1'b0;
      previous       <= 16'd0;
      previous_valid <= 1'b0;
    end else begin
      phase <= phase + 4'd1;

      if (phase == 4'd15) begin
        if (outstanding) begin
          skipped <= 1'b1;
        end else begin
          request     <= ~request;
          outstanding <= 1'b1;
          pair_ok     <= !skipped;
          skipped     <= 1'b0;
        end
      end

      if (sampled) begin
        outstanding    <= 1'b0;
        previous       <= snapshot;
        previous_valid <= 1'b1;
      end
    end
  end

  // ---------------------------------------------------------------- running difference
  // Divided-clock edges less reference edges over each 16-cycle sample,
  // summed and saturated at +-127.
  logic signed [17:0] step;
  logic signed [17:0] sum;
  logic signed [7:0]  difference;
  logic signed [7:0]  next_difference;
  logic               outside_one;

  assign step = $signed({2'b00, delta}) - 18'sd16;
  assign sum  = 18'(difference) + step;

  assign next_difference = (sum > 18'sd127)  ? 8'sd127
                         : (sum < -18'sd127) ? -8'sd127
                         : 8'(sum);

  assign outside_one = (next_difference > 8'sd1) || (next_difference < -8'sd1);

  // ---------------------------------------------------------------- window measurement
  logic [15:0] timer;
  logic        measuring;
  logic [7:0]  windows_left;
  logic [15:0] window_count;
  logic        window_done;
  logic        window_bad;
  logic [15:0] window_result;
  logic [7:0]  window_samples;

  always_comb begin
    case (state)
      SEARCH:              window_samples = 8'(SEARCH_WINDOW / SAMPLE);
      CHECK, NEIGHBOUR:    window_samples = 8'(CHECK_WINDOW / SAMPLE);
      GAIN_LOW, GAIN_HIGH: window_samples = 8'(GAIN_WINDOW / SAMPLE);
      default:             window_samples = 8'd1;
    endcase
  end

  assign window_done   = measuring && delta_valid && windows_left == 8'd1;
  assign window_bad    = measuring && ((sampled && !delta_valid) || stall);
  assign window_result = window_count + delta;

  // ---------------------------------------------------------------- band search arithmetic
  logic [3:0]         trial;
  logic [3:0]         bit_mask;
  logic [3:0]         best_band;
  logic [3:0]         kept;
  logic signed [31:0] best_error;
  logic signed [31:0] search_error;
  logic signed [31:0] check_error;
  logic signed [31:0] check_magnitude;
  logic signed [31:0] best_magnitude;

  // A trial band still faster than the target keeps its bit
  assign search_error    = $signed({8'd0, window_result, 8'd0}) - 32'(SEARCH_TARGET);
  assign kept            = (search_error > 0) ? trial : (trial & ~bit_mask);
  assign check_error     = $signed({8'd0, window_result, 8'd0}) - 32'(CHECK_TARGET);
  assign check_magnitude = (check_error < 0) ? -check_error : check_error;
  assign best_magnitude  = (best_error < 0) ? -best_error : best_error;

  // ---------------------------------------------------------------- trim arithmetic
  logic [15:0]        count_low;
  logic signed [16:0] gain;
  logic [5:0]         code;
  logic [23:0]        trim_product;

  assign gain = $signed({1'b0, window_result}) - $signed({1'b0, count_low});

  // ---------------------------------------------------------------- state machine
  logic [15:0] lock_timer;
  logic [15:0] good_cycles;

  task automatic begin_window(input int settle);
    timer     <= 16'(settle);
    measuring <= 1'b0;
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state              <= BIAS;
      timer              <= 16'(BIAS_CYCLES);
      measuring          <= 1'b0;
      windows_left       <= 8'd0;
      window_count       <= 16'd0;
      trial              <= 4'd0;
      bit_mask           <= 4'b1000;
      best_band          <= 4'd0;
      best_error         <= 32'sd0;
      count_low          <= 16'd0;
      code               <= 6'd0;
      trim_product       <= 24'd0;
      band               <= 4'd8;
      icp                <= 6'd32;
      force_code         <= FORCE_MID;
      detector_enable    <= 1'b0;
      lock               <= 1'b0;
      lock_lost          <= 1'b0;
      calibration_done   <= 1'b0;
      calibration_failed <= 1'b0;
      gain_count         <= 16'd0;
      difference         <= 8'sd0;
      lock_timer         <= 16'd0;
      good_cycles        <= 16'd0;
    end else begin
      lock_lost <= 1'b0;

      // settling time, then the first sample opens the window
      if (timer != 16'd0) begin
        timer <= timer - 16'd1;
      end else if (!measuring && sampled) begin
        measuring    <= 1'b1;
        windows_left <= window_samples;
        window_count <= 16'd0;
      end else if (measuring && delta_valid) begin
        windows_left <= windows_left - 8'd1;
        window_count <= window_result;
      end

      if (!analog_enable) begin
        state              <= BIAS;
        timer              <= 16'(BIAS_CYCLES);
        measuring          <= 1'b0;
        force_code         <= FORCE_MID;
        detector_enable    <= 1'b0;
        lock               <= 1'b0;
        calibration_done   <= 1'b0;
        calibration_failed <= 1'b0;
      end else begin
        case (state)

          // bias start-up
          BIAS: begin
            if (timer == 16'd0) begin
              if (manual) begin
                band       <= manual_band;
                icp        <= manual_trim;
                force_code <= manual_force;
                state      <= ACQUIRE;
                start_acquire();
              end else begin
                start_search();
              end
            end
          end

          // binary search, code 0 is the highest band
          SEARCH: begin
            if (window_bad) begin
              fail();
            end else if (window_done) begin
              best_band <= kept;
              if (bit_mask == 4'b0001) begin
                state <= CHECK;
                band  <= kept;
              end else begin
                trial    <= kept | (bit_mask >> 1);
                band     <= kept | (bit_mask >> 1);
                bit_mask <= bit_mask >> 1;
              end
              begin_window(SETTLE_CYCLES);
            end
          end

          // long count of the chosen band, then of its neighbours toward the target
          CHECK: begin
            if (window_bad) begin
              fail();
            end else if (window_done) begin
              best_error <= check_error;
              if ((check_error > 0 && best_band != 4'd15) || (check_error <= 0 && best_band != 4'd0)) begin
                state <= NEIGHBOUR;
                band  <= (check_error > 0) ? best_band + 4'd1 : best_band - 4'd1;
                begin_window(SETTLE_CYCLES);
              end else if (check_magnitude > 32'(CHECK_RANGE)) begin
                fail();
              end else begin
                start_gain();
              end
            end
          end

          // A nearer band still on the same side of the target moves the
          // check on by one more band, since the 128-cycle search can land a
          // band or two away from the nearest when the band step is small.
          NEIGHBOUR: begin
            if (window_bad) begin
              fail();
            end else if (window_done) begin
              if (check_magnitude < best_magnitude) begin
                best_band  <= band;
                best_error <= check_error;
                if (check_error > 0 && best_error > 0 && band != 4'd15) begin
                  band <= band + 4'd1;
                  begin_window(SETTLE_CYCLES);
                end else if (check_error <= 0 && best_error <= 0 && band != 4'd0) begin
                  band <= band - 4'd1;
                  begin_window(SETTLE_CYCLES);
                end else if (check_magnitude > 32'(CHECK_RANGE)) begin
                  fail();
                end else begin
                  start_gain();
                end
              end else begin
                band <= best_band;
                if (best_magnitude > 32'(CHECK_RANGE))
                  fail();
                else
                  start_gain();
              end
            end
          end

          // chord gain between the forced low and high voltages
          GAIN_LOW: begin
            if (window_bad) begin
              fail();
            end else if (window_done) begin
              count_low  <= window_result;
              force_code <= FORCE_HIGH;
              state      <= GAIN_HIGH;
              begin_window(SETTLE_CYCLES);
            end
          end

          GAIN_HIGH: begin
            if (window_bad) begin
              fail();
            end else if (window_done) begin
              gain_count <= gain[15:0];
              force_code <= FORCE_MID;
              // A gain outside the trim's range fails instead of wrapping
              if (gain <= 17'sd0 || 24'(gain) * 24'(2 * CODE_MIN - 1) >= 24'(2 * TRIM_PRODUCT)) begin
                fail();
              end else begin
                code         <= 6'(CODE_MIN);
                trim_product <= 24'(gain) * 24'(2 * CODE_MIN + 1);
                state        <= TRIM;
              end
            end
          end

          // smallest code whose product with the gain reaches the target, rounded
          TRIM: begin
            if (trim_product >= 24'(2 * TRIM_PRODUCT)) begin
              icp              <= code;
              calibration_done <= 1'b1;
              force_code       <= FORCE_OFF;
              state            <= ACQUIRE;
              start_acquire();
            end else if (code == 6'(CODE_MAX)) begin
              fail();
            end else begin
              code         <= code + 6'd1;
              trim_product <= trim_product + 24'(gain_count) * 24'd2;
            end
          end

          // loop closed, difference cleared until it holds +-1 for the window
          ACQUIRE: begin
            lock_timer <= lock_timer + 16'd1;
            if (lock_timer == 16'(LOCK_TIMEOUT)) begin
              fail();
            end else if (stall) begin
              difference  <= 8'sd0;
              good_cycles <= 16'd0;
            end else if (delta_valid) begin
              if (outside_one) begin
                difference  <= 8'sd0;
                good_cycles <= 16'd0;
              end else begin
                difference  <= next_difference;
                good_cycles <= good_cycles + 16'(SAMPLE);
                if (good_cycles + 16'(SAMPLE) >= 16'(LOCK_WINDOW)) begin
                  lock  <= 1'b1;
                  state <= LOCKED;
                end
              end
            end
          end

          // the difference is never cleared here
          LOCKED: begin
            if (delta_valid)
              difference <= next_difference;
            if ((delta_valid && outside_one) || stall || vctrl_outside) begin
              lock      <= 1'b0;
              lock_lost <= 1'b1;
              if (recalibrate_enable && !manual) begin
                state           <= HALT;
                detector_enable <= 1'b0;
                force_code      <= FORCE_MID;
              end else begin
                state <= ACQUIRE;
                start_acquire();
              end
            end
          end

          // band search waits until the divider holds N = 30
          HALT: begin
            if (!ready_chain[1])
              start_search();
          end

          FAILED: ;

          default: fail();
        endcase
      end
    end
  end

  // ---------------------------------------------------------------- state entry
  task automatic start_search();
    state              <= SEARCH;
    trial              <= 4'b1000;
    bit_mask           <= 4'b1000;
    band               <= 4'b1000;
    force_code         <= FORCE_MID;
    detector_enable    <= 1'b0;
    calibration_done   <= 1'b0;
    calibration_failed <= 1'b0;
    begin_window(SETTLE_CYCLES);
  endtask

  task automatic start_gain();
    state      <= GAIN_LOW;
    force_code <= FORCE_LOW;
    begin_window(SETTLE_CYCLES);
  endtask

  task automatic start_acquire();
    measuring       <= 1'b0;
    detector_enable <= 1'b1;
    difference      <= 8'sd0;
    good_cycles     <= 16'd0;
    lock_timer      <= 16'd0;
  endtask

  task automatic fail();
    state              <= FAILED;
    measuring          <= 1'b0;
    calibration_done   <= 1'b0;
    calibration_failed <= 1'b1;
    detector_enable    <= 1'b0;
    force_code         <= FORCE_MID;
    lock               <= 1'b0;
  endtask

endmodule
