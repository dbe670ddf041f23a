// ----------------------------------------------------------------------------
// tb_logic.sv
// Self-checking logic testbench around the loop model
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module tb_logic;

  // ---------------------------------------------------------------- constants
  localparam real TARGET_GHZ   = 2.99325;
  localparam real NOMINAL_GHZ  = 3.0;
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

  function automatic int nearest_band();
    int  best = 0;
    real error;
    real best_error = 1.0e9;
    for (int code = 0; code < 16; code++) begin
      error = band_ghz(code, 0.9) - TARGET_GHZ;
      if (error < 0.0) error = -error;
      if (error < best_error) begin
        best_error = error;
        best       = code;
      end
    end
    return best;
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

  // ---------------------------------------------------------------- start-up
  task automatic start_corner(input string corner, input real divider_phase);
    string path;
    path = $sformatf("tests/cases/logic/vco_%s.txt", corner);
    loop.load_fit(path);
    for (int code = 0; code < 16; code++)
      for (int point = 0; point < 3; point++)
        fit[code][point] = loop.fit[code][point];
    loop.gain_scale      = 1.0;
    loop.frequency_scale = 1.0;
    loop.clamp_ghz       = 0.0;
    loop.pump_scale      = 1.0;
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
    expected_gain  = gain_count_of(expected_band);
    expected_code  = int'(real'(TRIM_PRODUCT) / expected_gain + 0.5);
    expected_vtune = lock_point(expected_band, NOMINAL_GHZ);

    check(band == 4'(expected_band), $sformatf("%s: band %0d, expected %0d", corner, band,
                                               expected_band));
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

  // ---------------------------------------------------------------- scenario
  initial begin
    calibration_case("tt");
    calibration_case("slow");
    calibration_case("fast");

    $display("reset_checks = %0d", reset_checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
