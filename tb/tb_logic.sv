// ----------------------------------------------------------------------------
// tb_logic.sv
// Self-checking logic testbench around the loop model
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module tb_logic;

  // ---------------------------------------------------------------- constants
  localparam real TARGET_GHZ   = 3.0;
  localparam real NOMINAL_GHZ  = 3.0;
  localparam int  CHECK_WINDOW = 1024;
  localparam int  GAIN_WINDOW  = 1024;
  localparam int  TRIM_PRODUCT = 1311;

  localparam logic [3:0] ADDR_CONTROL   = 4'h0;
  localparam logic [3:0] ADDR_D_HK      = 4'h1;
  localparam logic [3:0] ADDR_D_TRI     = 4'h2;
  localparam logic [3:0] ADDR_F_TOP     = 4'h3;
  localparam logic [3:0] ADDR_BAND      = 4'h4;
  localparam logic [3:0] ADDR_TRIM      = 4'h5;
  localparam logic [3:0] ADDR_STATUS    = 4'h8;
  localparam logic [3:0] ADDR_TRIM_CODE = 4'h9;
  localparam logic [3:0] ADDR_GAIN      = 4'hA;
  localparam logic [3:0] ADDR_STATE     = 4'hB;

  localparam logic [3:0] SEARCH  = 4'd1;
  localparam logic [3:0] CHECK   = 4'd2;
  localparam logic [3:0] ACQUIRE = 4'd7;
  localparam logic [3:0] LOCKED  = 4'd8;
  localparam logic [3:0] FAILED  = 4'd10;

  // control word bits
  localparam logic [15:0] SPREAD      = 16'h0001;
  localparam logic [15:0] TRIANGULAR  = 16'h0002;
  localparam logic [15:0] RECALIBRATE = 16'h0004;
  localparam logic [15:0] ENABLE      = 16'h0020;

  // ---------------------------------------------------------------- device and loop
  logic        rst_n        = 1'b1;
  logic        write_enable = 1'b0;
  logic [3:0]  address      = 4'd0;
  logic [15:0] write_data   = 16'd0;
  logic [15:0] read_data;
  logic [3:0]  p;
  logic [3:0]  band;
  logic [5:0]  icp;
  logic [1:0]  force_code;
  logic        en;
  logic        detector_enable;
  logic        lock;
  logic        clk_ref;
  logic        clk_div;
  logic        vctrl_low;
  logic        vctrl_high;

  lilac_logic dut (
    .clk_ref, .clk_div, .rst_n,
    .write_enable, .address, .write_data, .read_data,
    .vctrl_low, .vctrl_high,
    .p, .band, .icp, .force_code, .en, .detector_enable, .lock
  );

  lilac_loop_model loop (
    .p, .band, .icp, .force_code, .detector_enable,
    .clk_ref, .clk_div, .vctrl_low, .vctrl_high
  );

  // ---------------------------------------------------------------- bookkeeping
  int checks          = 0;
  int failures        = 0;
  int unknown_outputs = 0;
  int reset_checks    = 0;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    end
  endtask

  // Every output bit that reads X or Z counts once at each look
  task automatic check_known(input string where);
    logic [38:0] outputs;
    int          unknown;
    outputs = {p, band, icp, force_code, en, detector_enable, lock, read_data};
    unknown = 0;
    for (int i = 0; i < 39; i++)
      if ($isunknown(outputs[i]))
        unknown++;
    reset_checks++;
    unknown_outputs += unknown;
    if (unknown != 0)
      $display("UNKNOWN at %0.3f us: %0d output bits %b (%s)", $realtime / 1000.0, unknown,
               outputs, where);
  endtask

  // ---------------------------------------------------------------- register port
  task automatic write_register(input logic [3:0] where, input logic [15:0] value);
    @(negedge clk_ref);
    write_enable = 1'b1;
    address      = where;
    write_data   = value;
    @(negedge clk_ref);
    write_enable = 1'b0;
    check_known($sformatf("after a write of %h to %h", value, where));
  endtask

  task automatic read_register(input logic [3:0] where, output logic [15:0] value);
    @(negedge clk_ref);
    address = where;
    @(negedge clk_ref);
    @(negedge clk_ref);
    value = read_data;
  endtask

  // ---------------------------------------------------------------- arithmetic of the loop
  real fit [16][3];

  function automatic real band_ghz(input int code, input real v);
    real x = v - 0.9;
    return fit[code][1] + (fit[code][2] - fit[code][0]) * x
           + (fit[code][2] + fit[code][0] - 2.0 * fit[code][1]) * 2.0 * x * x;
  endfunction

  function automatic int band_nearest(input real f_ghz);
    int  best = 0;
    real error;
    real best_error = 1.0e9;
    for (int code = 0; code < 16; code++) begin
      error = band_ghz(code, 0.9) - f_ghz;
      if (error < 0.0) error = -error;
      if (error < best_error) begin
        best_error = error;
        best       = code;
      end
    end
    return best;
  endfunction

  function automatic int nearest_band();
    return band_nearest(TARGET_GHZ);
  endfunction

  // Each long count reads up to one edge high or low, so the band check may
  // keep a band up to two counts farther from the target than the nearest.
  function automatic bit band_allowed(input int code);
    real error   = band_ghz(code, 0.9) - TARGET_GHZ;
    real nearest = band_ghz(nearest_band(), 0.9) - TARGET_GHZ;
    if (error < 0.0) error = -error;
    if (nearest < 0.0) nearest = -nearest;
    return error <= nearest + 2.0 * NOMINAL_GHZ / CHECK_WINDOW;
  endfunction

  function automatic real gain_count_of(input int code);
    return (band_ghz(code, 1.3) - band_ghz(code, 0.5)) / NOMINAL_GHZ * GAIN_WINDOW;
  endfunction

  function automatic real lock_point(input int code, input real f_ghz);
    real v = 0.9;
    real slope;
    repeat (20) begin
      slope = (band_ghz(code, v + 0.001) - band_ghz(code, v - 0.001)) / 0.002;
      v     = v - (band_ghz(code, v) - f_ghz) / slope;
    end
    return v;
  endfunction

  // ---------------------------------------------------------------- waits
  // Waits for the sequencer to reach one of two states, up to a time limit
  task automatic wait_state(input logic [3:0] first, input logic [3:0] second, input real limit_us,
                            output bit reached);
    real started = $realtime;
    reached = 1'b0;
    while (($realtime - started) < limit_us * 1000.0) begin
      @(posedge clk_ref);
      if (dut.sequencer.state == first || dut.sequencer.state == second) begin
        reached = 1'b1;
        break;
      end
    end
  endtask

  // Oscillator frequency averaged over 1 us, sliding by one reference cycle
  real cycle_history [100];
  int  history_index = 0;
  int  history_fill  = 0;
  real average_ghz   = 0.0;

  always @(posedge clk_ref) begin
    if (history_fill == 100)
      average_ghz = (loop.total_cycles - cycle_history[history_index]) / 1000.0;
    else
      history_fill++;
    cycle_history[history_index] = loop.total_cycles;
    history_index = (history_index + 1) % 100;
  end

  // lock time after the last reset
  real reset_release = 0.0;
  real lock_time_us  = 0.0;

  always @(posedge rst_n) reset_release = $realtime;
  always @(posedge lock) lock_time_us = ($realtime - reset_release) / 1000.0;

  // Ratio sent to the divider averaged over 100 divider cycles
  int  ratio_history [100];
  int  ratio_index = 0;
  int  ratio_sum   = 3000;

  initial
    for (int i = 0; i < 100; i++)
      ratio_history[i] = 30;

  always @(posedge clk_div) begin
    ratio_sum += loop.ratio_now - ratio_history[ratio_index];
    ratio_history[ratio_index] = loop.ratio_now;
    ratio_index = (ratio_index + 1) % 100;
  end

  // ---------------------------------------------------------------- start-up
  task automatic load_table(input string corner);
    loop.load_fit($sformatf("tests/cases/logic/vco_%s.txt", corner));
    for (int code = 0; code < 16; code++)
      for (int point = 0; point < 3; point++)
        fit[code][point] = loop.fit[code][point];
  endtask

  task automatic start_corner(input string corner, input real divider_phase);
    load_table(corner);
    loop.gain_scale      = 1.0;
    loop.frequency_scale = 1.0;
    loop.clamp_ghz       = 0.0;
    loop.pump_scale      = 1.0;
    loop.comparators_off = 1'b0;
    #0.5;
    rst_n = 1'b0;
    #1;
    check_known("in reset");
    check(p == 4'd14, $sformatf("P %0d in reset", p));
    loop.restart(divider_phase);
    #20;
    rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);
    check_known("after reset");
  endtask

  // ---------------------------------------------------------------- case: calibration and lock
  task automatic calibration_case(input string corner);
    bit          reached;
    int          expected_band;
    real         expected_gain;
    int          expected_code;
    real         expected_vtune;
    logic [15:0] value;

    start_corner(corner, 0.37);
    write_register(ADDR_CONTROL, ENABLE);
    wait_state(LOCKED, FAILED, 150.0, reached);
    check(reached && dut.sequencer.state == LOCKED,
          $sformatf("%s: no lock, state %0d", corner, dut.sequencer.state));
    #5000;

    expected_band  = nearest_band();
    check(band_allowed(band), $sformatf("%s: band %0d, expected %0d or one within two counts of it",
                                        corner, band, expected_band));
    if (band_allowed(band))
      expected_band = band;
    expected_gain  = gain_count_of(expected_band);
    expected_code  = int'(real'(TRIM_PRODUCT) / expected_gain + 0.5);
    expected_vtune = lock_point(expected_band, NOMINAL_GHZ);

    check(real'(dut.sequencer.gain_count) > expected_gain - 2.5 &&
          real'(dut.sequencer.gain_count) < expected_gain + 2.5,
          $sformatf("%s: gain count %0d, expected %0.1f", corner, dut.sequencer.gain_count,
                    expected_gain));
    check(int'(icp) >= expected_code - 2 && int'(icp) <= expected_code + 2,
          $sformatf("%s: pump code %0d, expected %0d", corner, icp, expected_code));
    check(loop.vtune() > expected_vtune - 0.01 && loop.vtune() < expected_vtune + 0.01,
          $sformatf("%s: vtune %0.4f V in lock, expected %0.4f V", corner, loop.vtune(),
                    expected_vtune));
    check(average_ghz > NOMINAL_GHZ * (1.0 - 20e-6) && average_ghz < NOMINAL_GHZ * (1.0 + 20e-6),
          $sformatf("%s: 1 us average %0.6f GHz in lock", corner, average_ghz));
    check(lock && detector_enable && force_code == 2'b00, $sformatf("%s: loop not closed", corner));

    read_register(ADDR_STATUS, value);
    check(value == {4'd0, band, 8'b0000_0101}, $sformatf("%s: STATUS reads %h", corner, value));
    read_register(ADDR_TRIM_CODE, value);
    check(value == 16'(icp), $sformatf("%s: TRIM_CODE reads %0d", corner, value));
    read_register(ADDR_GAIN, value);
    check(value == dut.sequencer.gain_count, $sformatf("%s: GAIN_COUNT reads %0d", corner, value));

    $display("%s: band %0d (expected %0d), gain count %0d (expected %0.1f), code %0d (expected %0d), vtune %0.4f V (expected %0.4f V), lock at %0.1f us",
             corner, band, expected_band, dut.sequencer.gain_count, expected_gain, icp,
             expected_code, loop.vtune(), expected_vtune, lock_time_us);
  endtask

  // ---------------------------------------------------------------- case: band check walk
  // The oscillator reads three band steps of the tt table fast through the
  // binary steps, so the search lands several bands too slow, and the long
  // counts must walk back to a band that the check allows.
  localparam int WALK_BANDS = 3;

  task automatic walk_case();
    bit         reached;
    logic [3:0] searched;
    int         middle;
    real        step;

    start_corner("tt", 0.37);
    middle = nearest_band();
    middle = (middle < 1) ? 1 : (middle > 14) ? 14 : middle;
    step   = (band_ghz(middle - 1, 0.9) - band_ghz(middle + 1, 0.9)) / 2.0 / TARGET_GHZ;
    $display("walk: oscillator %0.2f%% fast", 100.0 * WALK_BANDS * step);
    loop.frequency_scale = 1.0 + WALK_BANDS * step;
    write_register(ADDR_CONTROL, ENABLE);
    wait_state(CHECK, CHECK, 60.0, reached);
    check(reached, "walk: no band check");
    searched             = band;
    loop.frequency_scale = 1.0;
    wait_state(LOCKED, FAILED, 150.0, reached);
    check(reached && dut.sequencer.state == LOCKED,
          $sformatf("walk: no lock, state %0d", dut.sequencer.state));
    check(int'(searched) - int'(band) >= 2,
          $sformatf("walk: search landed on band %0d, check ended on %0d", searched, band));
    check(band_allowed(band), $sformatf("walk: band %0d, expected %0d or one within two counts of it",
                                        band, nearest_band()));
    $display("walk: search band %0d, checked band %0d (nearest %0d)", searched, band, nearest_band());
  endtask

  // ---------------------------------------------------------------- calibration monitors
  // Every count must be made at N = 30, and P must reach 14 within a few
  // divider cycles of a loss of lock.
  int  counted_off_ratio = 0;
  int  cycles_since_loss = -1;
  int  stop_cycles       = 0;

  always @(posedge clk_div) begin
    if (rst_n && dut.sequencer.measuring && dut.sequencer.state >= 4'd1 &&
        dut.sequencer.state <= 4'd5 && loop.ratio_now != 30)
      counted_off_ratio++;
    if (cycles_since_loss >= 0) begin
      cycles_since_loss++;
      if (p == 4'd14 && dut.division.mode == 2'd0 && stop_cycles == 0)
        stop_cycles = cycles_since_loss;
    end
  end

  // The detector stays disabled, both pump outputs off, from band search to close
  int pump_during_calibration = 0;

  always @(posedge clk_ref)
    if (rst_n && dut.sequencer.state >= 4'd1 && dut.sequencer.state <= 4'd6 &&
        (detector_enable || loop.up || loop.down))
      pump_during_calibration++;

  always @(negedge lock) begin
    cycles_since_loss = 0;
    stop_cycles       = 0;
  end

  // ---------------------------------------------------------------- helpers
  localparam logic [15:0] MANUAL = 16'h0040;
  int tt_band;

  task automatic manual_lock(input int band_code, input int trim_code, input logic [15:0] extra,
                             input real divider_phase, output real lock_us);
    bit  reached;
    real closed_at;
    start_corner("tt", divider_phase);
    write_register(ADDR_BAND, 16'(band_code));
    write_register(ADDR_TRIM, 16'(trim_code));
    write_register(ADDR_CONTROL, ENABLE | MANUAL | extra);
    wait (detector_enable);
    closed_at = $realtime;
    $display("manual close: band %0d at %0.4f GHz, vtune %0.4f V", band,
             loop.oscillator_ghz(loop.vtune()), loop.vtune());
    wait_state(LOCKED, FAILED, 30.0, reached);
    lock_us = ($realtime - closed_at) / 1000.0;
    check(reached && lock, $sformatf("manual close: no lock, state %0d", dut.sequencer.state));
  endtask

  task automatic calibrated_lock(input string corner, input logic [15:0] extra);
    bit reached;
    start_corner(corner, 0.37);
    write_register(ADDR_CONTROL, ENABLE | extra);
    wait_state(LOCKED, FAILED, 150.0, reached);
    check(reached && lock, $sformatf("%s: no lock after calibration", corner));
  endtask

  // Clamps the oscillator 0.2% below its present frequency and checks that
  // lock is lost within 10 us with the spread stopped at once.
  task automatic clamp_case(input string label, output real loss_us);
    bit          reached;
    real         clamped_at;
    logic [15:0] value;
    loop.clamp_ghz = 0.998 * loop.frequency_ghz();
    clamped_at = $realtime;
    fork
      begin wait (!lock); end
      begin #20000; end
    join_any
    disable fork;
    loss_us = ($realtime - clamped_at) / 1000.0;
    check(!lock && loss_us < 10.0, $sformatf("%s: loss of lock after %0.2f us", label, loss_us));
    repeat (8) @(posedge clk_div);
    check(stop_cycles > 0 && stop_cycles <= 4,
          $sformatf("%s: P = 14 and modulator idle %0d cycles after the loss", label, stop_cycles));
    check(!dut.slope.run && !dut.slope.bundle_run, $sformatf("%s: slope modulator still running", label));
    read_register(ADDR_STATUS, value);
    check(value[1] && !value[0], $sformatf("%s: STATUS reads %h after the loss", label, value));
    write_register(ADDR_STATUS, 16'h0002);
    read_register(ADDR_STATUS, value);
    check(!value[1], $sformatf("%s: sticky loss of lock not cleared", label));
  endtask

  // ---------------------------------------------------------------- case: closing phase
  // The loop closes in the band of the tt table nearest 1.9% slow at 0.9 V,
  // so it slips cycles while it pulls in, and the first divider edge after
  // close is placed anywhere in the reference period.
  localparam real CLOSING_OFFSET = 0.019;
  int restarts = 0;

  always @(posedge clk_ref)
    if (dut.sequencer.state == ACQUIRE && dut.sequencer.delta_valid && dut.sequencer.outside_one)
      restarts++;

  task automatic closing_phase_case();
    real lock_us;
    real worst_us = 0.0;
    int  slips    = 0;
    int  slow_band;
    load_table("tt");
    slow_band = band_nearest(TARGET_GHZ * (1.0 - CLOSING_OFFSET));
    $display("closing phase: band %0d, %0.4f GHz at 0.9 V", slow_band, band_ghz(slow_band, 0.9));
    for (int step = 0; step < 8; step++) begin
      restarts = 0;
      fork
        manual_lock(slow_band, 33, 16'h0000, 0.37, lock_us);
        begin
          wait (detector_enable);
          loop.place_divider_edge(step * 1.25);
        end
      join
      if (lock_us > worst_us) worst_us = lock_us;
      slips += restarts;
      check(lock_us < 20.0, $sformatf("closing phase %0.2f ns: lock after %0.1f us", step * 1.25,
                                      lock_us));
      #3000;
      check(lock && average_ghz > NOMINAL_GHZ * (1.0 - 20e-6) &&
            average_ghz < NOMINAL_GHZ * (1.0 + 20e-6),
            $sformatf("closing phase %0.2f ns: %0.6f GHz after lock", step * 1.25, average_ghz));
      $display("closing phase %0.2f ns: lock %0.2f us after close, %0d restarts of the lock window",
               step * 1.25, lock_us, restarts);
    end
    check(slips > 0, "closing phase sweep: no cycle slip during acquisition");
    $display("closing phase sweep: slowest lock %0.2f us after close", worst_us);
  endtask

  // ---------------------------------------------------------------- case: loss of lock
  task automatic loss_case();
    bit  reached;
    real loss_us;
    int  band_before;

    // spread off, recalibration on
    calibrated_lock("tt", RECALIBRATE);
    band_before = band;
    #3000;
    clamp_case("spread off", loss_us);
    wait_state(SEARCH, FAILED, 5.0, reached);
    check(reached && dut.sequencer.state == SEARCH && p == 4'd14,
          $sformatf("spread off: no band search from N = 30, state %0d, P %0d", dut.sequencer.state, p));
    loop.clamp_ghz = 0.0;
    wait_state(LOCKED, FAILED, 100.0, reached);
    check(reached && lock && band == 4'(band_before),
          $sformatf("spread off: relock %0d in band %0d", lock, band));
    $display("loss of lock, spread off: %0.2f us after the clamp", loss_us);

    // Hershey-Kiss, clamped at the bottom cusp
    write_register(ADDR_CONTROL, ENABLE | RECALIBRATE | SPREAD);
    @(negedge dut.slope.falling);
    check(dut.division.mode == 2'd1, "spread not running at the bottom cusp");
    clamp_case("bottom cusp", loss_us);
    wait_state(SEARCH, FAILED, 5.0, reached);
    check(reached && dut.sequencer.state == SEARCH && p == 4'd14,
          $sformatf("bottom cusp: no band search from N = 30, state %0d, P %0d", dut.sequencer.state, p));
    loop.clamp_ghz = 0.0;
    wait_state(LOCKED, FAILED, 100.0, reached);
    check(reached && lock, "bottom cusp: no relock");
    repeat (40) @(posedge clk_div);
    check(dut.division.mode == 2'd1, "bottom cusp: spread not restarted after relock");
    $display("loss of lock at the bottom cusp: %0.2f us after the clamp", loss_us);

    // the count alone, with both window comparators held low
    manual_lock(tt_band, 33, 16'h0000, 0.37, loss_us);
    #2000;
    loop.comparators_off = 1'b1;
    clamp_case("count difference alone", loss_us);
    loop.clamp_ghz       = 0.0;
    loop.comparators_off = 1'b0;
    $display("loss of lock by the count difference alone: %0.2f us after the clamp", loss_us);

    // recalibration off, the loop reacquires once the clamp goes
    manual_lock(tt_band, 33, 16'h0000, 0.37, loss_us);
    #2000;
    clamp_case("no recalibration", loss_us);
    check(dut.sequencer.state == ACQUIRE && detector_enable,
          $sformatf("no recalibration: state %0d after the loss", dut.sequencer.state));
    #3000;
    loop.clamp_ghz = 0.0;
    wait_state(LOCKED, FAILED, 20.0, reached);
    check(reached && lock, "no recalibration: no relock after the clamp went");
  endtask

  // ---------------------------------------------------------------- case: calibration failures
  task automatic failure_case(input string label, input real frequency_scale, input real gain_scale,
                              input real pump_scale);
    bit          reached;
    logic [15:0] value;
    start_corner("tt", 0.37);
    loop.frequency_scale = frequency_scale;
    loop.gain_scale      = gain_scale;
    loop.pump_scale      = pump_scale;
    write_register(ADDR_CONTROL, ENABLE);
    wait_state(FAILED, LOCKED, 150.0, reached);
    check(reached && dut.sequencer.state == FAILED,
          $sformatf("%s: state %0d, expected calibration failed", label, dut.sequencer.state));
    #1000;
    check(!lock && !detector_enable, $sformatf("%s: lock %0d, detector %0d", label, lock,
                                               detector_enable));
    read_register(ADDR_STATUS, value);
    check(value[3] && !value[2] && !value[0], $sformatf("%s: STATUS reads %h", label, value));
    $display("%s: calibration failed at %0.1f us, gain count %0d", label,
             ($realtime - reset_release) / 1000.0 - 1.0, dut.sequencer.gain_count);
  endtask

  // ---------------------------------------------------------------- case: register stop with the loop
  // The 1 us average must rise to 3.000 GHz from below after a stop. The
  // ramp ends with a 10 ppm step, kept above the MASH noise, and the loop
  // peaks on it by about a quarter, so 5 ppm above nominal is allowed after
  // the hand-off and none before it.
  real stop_ramp_peak_ppm    = -1.0e9;
  real stop_handoff_peak_ppm = -1.0e9;

  task automatic stop_case(input logic [15:0] profile);
    real   ramp_peak;
    real   handoff_peak;
    int    ratio_peak;
    real   low;
    real   start;
    real   ppm;
    string name;
    name         = (profile != 0) ? "triangular" : "Hershey-Kiss";
    ramp_peak    = -1.0e9;
    handoff_peak = -1.0e9;
    low          = 1.0e9;
    ratio_peak   = 0;
    write_register(ADDR_CONTROL, ENABLE | MANUAL | SPREAD | profile);
    wait (dut.division.mode == 2'd1);
    #20000;
    write_register(ADDR_CONTROL, ENABLE | MANUAL | profile);
    wait (dut.division.mode == 2'd2);
    start = $realtime;
    while (dut.division.mode != 2'd0 && $realtime - start < 100000.0) begin
      @(posedge clk_ref);
      ppm = (average_ghz / NOMINAL_GHZ - 1.0) * 1e6;
      if (ppm > ramp_peak)       ramp_peak  = ppm;
      if (ppm < low)             low        = ppm;
      if (ratio_sum > ratio_peak) ratio_peak = ratio_sum;
    end
    check(dut.division.mode == 2'd0, $sformatf("stop %s: no hand-over to N = 30", name));
    repeat (100) @(posedge clk_ref);
    repeat (1900) begin
      @(posedge clk_ref);
      ppm = (average_ghz / NOMINAL_GHZ - 1.0) * 1e6;
      if (ppm > handoff_peak)     handoff_peak = ppm;
      if (ratio_sum > ratio_peak) ratio_peak   = ratio_sum;
    end
    check(ramp_peak < 0.0, $sformatf("stop %s: 1 us average %+0.2f ppm during the ramp", name, ramp_peak));
    check(handoff_peak < 5.0, $sformatf("stop %s: 1 us average %+0.2f ppm after the hand-off", name,
                                        handoff_peak));
    check(ppm < 0.1 && ppm > -0.1, $sformatf("stop %s: %+0.3f ppm 20 us after the hand-off", name, ppm));
    check(lock, $sformatf("stop %s: lock lost", name));
    if (ramp_peak > stop_ramp_peak_ppm)       stop_ramp_peak_ppm    = ramp_peak;
    if (handoff_peak > stop_handoff_peak_ppm) stop_handoff_peak_ppm = handoff_peak;
    $display("stop %s: 1 us average %+0.2f to %+0.2f ppm during the %0.1f us ramp, at most %+0.2f ppm from 1 us after the hand-off",
             name, low, ramp_peak, ($realtime - start) / 1000.0 - 20.0, handoff_peak);
    $display("stop %s: 100-cycle average of the ratio sent at most %0.2f, %+0.1f ppm of 30",
             name, ratio_peak / 100.0, (ratio_peak / 3000.0 - 1.0) * 1e6);
  endtask

  // ---------------------------------------------------------------- case: reset and write orders
  task automatic reset_case();
    logic [3:0]  order [6] = '{ADDR_CONTROL, ADDR_D_HK, ADDR_D_TRI, ADDR_F_TOP, ADDR_BAND, ADDR_TRIM};
    logic [15:0] data  [6] = '{ENABLE | SPREAD | RECALIBRATE, 16'd790, 16'd1400, 16'd16300,
                               16'd7, 16'd30};
    int          index;
    for (int rotation = 0; rotation < 6; rotation++) begin
      start_corner("tt", 0.1 * rotation);
      for (int k = 0; k < 6; k++) begin
        index = (rotation % 2 == 0) ? (k + rotation) % 6 : (5 - k + rotation) % 6;
        write_register(order[index], data[index]);
      end
      repeat (50) @(posedge clk_ref);
      check_known($sformatf("write order %0d", rotation));
      check(p == 4'd14, $sformatf("write order %0d: P %0d before lock", rotation, p));
    end

    // reset while spread runs
    manual_lock(tt_band, 33, SPREAD, 0.37, index);
    #5000;
    rst_n = 1'b0;
    #1;
    check_known("reset while spread runs");
    check(p == 4'd14 && !lock && !detector_enable, "outputs in reset while spread ran");
    #30;
    rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);
    check_known("after a reset while spread ran");
  endtask

  // ---------------------------------------------------------------- scenario
  real scratch;

  // Manual closes use the band of the tt table nearest the target at 0.9 V.
  initial begin
    load_table("tt");
    tt_band = nearest_band();
    if ($test$plusargs("stop_only")) begin
      manual_lock(tt_band, 33, 16'h0000, 0.37, scratch);
      stop_case(16'h0000);
      stop_case(TRIANGULAR);
      $finish;
    end
    calibration_case("tt");
    calibration_case("slow");
    calibration_case("fast");
    calibration_case("ss_passive_low");
    calibration_case("ff_passive_high");
    walk_case();
    closing_phase_case();
    loss_case();
    failure_case("no band reaches the target", 0.90, 1.0, 1.0);
    failure_case("loop never locks", 1.0, 1.0, -1.0);
    failure_case("gain count below range", 1.0, 0.3, 1.0);
    failure_case("gain count above range", 1.0, 5.0, 1.0);
    manual_lock(tt_band, 33, 16'h0000, 0.37, scratch);
    stop_case(16'h0000);
    stop_case(TRIANGULAR);
    reset_case();

    check(counted_off_ratio == 0, $sformatf("%0d calibration counts made away from N = 30",
                                            counted_off_ratio));
    check(pump_during_calibration == 0, $sformatf("pump or detector on for %0d cycles of calibration",
                                                  pump_during_calibration));
    check(reset_checks > 40, $sformatf("%0d reset checks", reset_checks));
    $display("reset_checks = %0d", reset_checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
