// ----------------------------------------------------------------------------
// tb_cosim_smoke.sv
// Smoke testbench of the d_cosim logic wrapper
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module tb_cosim_smoke;

  localparam real PERIOD_NS = 10.0;
  localparam int  CYCLES    = 512;

  logic [4:0]  din;
  logic [18:0] dout;

  lilac_cosim wrapper (.din, .dout);

  logic       clk_ref = 1'b0;
  logic       clk_div = 1'b0;
  wire        lock       = dout[18];
  wire        en         = dout[17];
  wire        det_en     = dout[16];
  wire [1:0]  force_code = dout[15:14];
  wire [3:0]  band       = dout[13:10];
  wire [5:0]  icp        = dout[9:4];
  wire [3:0]  p          = dout[3:0];

  logic power_on   = 1'b0;
  logic vctrl_low  = 1'b0;
  logic vctrl_high = 1'b0;

  assign din = {clk_ref, clk_div, power_on, vctrl_low, vctrl_high};

  initial #0.003 power_on = 1'b1;

  // ---------------------------------------------------------------- bookkeeping
  int checks   = 0;
  int failures = 0;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, message);
    end
  endtask

  // ---------------------------------------------------------------- expected settings
  int  band_expected    = 8;
  int  icp_expected     = 32;
  int  spread_value     = 0;
  int  profile_value    = 0;
  int  delay_ps         = 0;
  bit  midsweep;

  initial begin
    void'($value$plusargs("band=%d", band_expected));
    void'($value$plusargs("icp=%d", icp_expected));
    void'($value$plusargs("spread=%d", spread_value));
    void'($value$plusargs("profile=%d", profile_value));
    void'($value$plusargs("p_delay_ps=%d", delay_ps));
    midsweep = $test$plusargs("midsweep") && spread_value != 0;
  end

  // Units moved over the first count steps of a falling half period, from
  // the slope count and mode accumulator
  function automatic int units_after(input bit triangular, input int steps);
    int accumulator = 0;
    int units       = 0;
    int value;
    for (int i = 0; i < steps; i++) begin
      value = (i < 200) ? 200 - i : i - 200;
      accumulator += value;
      if (accumulator >= 256) begin
        accumulator -= 256;
        units += triangular ? 1 : 3;
      end else begin
        units += 1;
      end
    end
    return units;
  endfunction

  function automatic int f_after(input bit triangular, input int steps);
    return 16352 - ((units_after(triangular, steps) * (triangular ? 1416 : 795)) >>> 8);
  endfunction

  // Ratio at mid-sweep
  function automatic real midsweep_ratio(input bit triangular);
    return 29.0 + f_after(triangular, 200) / 16384.0;
  endfunction

  // ---------------------------------------------------------------- clocks
  // The lock bench holds the reference off for its first 15 ns
  int ref_start_ns = 0;

  initial begin
    void'($value$plusargs("ref_start_ns=%d", ref_start_ns));
    #(ref_start_ns);
    forever #5 clk_ref = ~clk_ref;
  end

  // The oscillator follows the ratio as a locked loop would, so every divider
  // cycle lasts one reference period and the lock detector stays quiet. P is
  // taken 2 ns into each divider cycle, after the output delay.
  int  ratios [CYCLES];
  int  cycle = 0;
  real edge_ns;

  initial begin
    int ratio;
    edge_ns = 2.371;
    forever begin
      #(edge_ns - $realtime) clk_div = 1'b1;
      #2.0;
      ratio = 16 + int'(p);
      if (cycle < CYCLES)
        ratios[cycle] = ratio;
      #(PERIOD_NS / 2.0 - 2.0) clk_div = 1'b0;
      edge_ns += PERIOD_NS;
      cycle++;
    end
  end

  // ---------------------------------------------------------------- cusps after the preset
  // The first bottom and top cusps must be exact if the preset left the
  // modulators and the crossing consistent.
  int  cusps = 0;
  int  cusp_f [2];
  bit  falling = 1'b1;

  always @(negedge clk_div) begin
    if (wrapper.core.division.arrived && wrapper.core.division.hold_run &&
        wrapper.core.division.mode == 2'd1 && wrapper.core.division.hold_falling != falling) begin
      if (cusps < 2)
        cusp_f[cusps] = wrapper.core.division.f_value;
      cusps++;
      falling = wrapper.core.division.hold_falling;
    end
  end

  // ---------------------------------------------------------------- output delay
  int  p_changes = 0;
  real delay_error_peak = 0.0;
  real last_rise = 0.0;

  always @(posedge clk_div) last_rise = $realtime;

  always @(p) begin
    if ($realtime > 2.0) begin
      p_changes++;
      if ($realtime - last_rise - delay_ps / 1000.0 > delay_error_peak)
        delay_error_peak = $realtime - last_rise - delay_ps / 1000.0;
      if (last_rise + delay_ps / 1000.0 - $realtime > delay_error_peak)
        delay_error_peak = last_rise + delay_ps / 1000.0 - $realtime;
    end
  end

  // ---------------------------------------------------------------- checks
  int  values_seen;
  int  changes;
  real ratio_sum;
  bit  seen [32];

  initial begin
    #1.5;
    check(!$isunknown(dout), $sformatf("dout %b unknown after reset", dout));
    check(band == band_expected, $sformatf("band %0d, expected %0d", band, band_expected));
    check(icp == icp_expected, $sformatf("icp %0d, expected %0d", icp, icp_expected));
    check(force_code == 2'd0, "force not released");
    check(en == 1'b1, "en low");
    check(lock == 1'b1, "lock not preset");

    wait (cycle == CYCLES);

    // P on the first cycles
    values_seen = 0;
    changes     = 0;
    ratio_sum   = 0.0;
    for (int i = 0; i < CYCLES; i++) begin
      check(ratios[i] >= 28 && ratios[i] <= 31, $sformatf("cycle %0d ratio %0d", i, ratios[i]));
      if (i < 16) begin
        if (!seen[ratios[i]]) values_seen++;
        seen[ratios[i]] = 1'b1;
        if (i > 0 && ratios[i] != ratios[i - 1]) changes++;
      end
      ratio_sum += ratios[i];
    end

    if (midsweep) begin
      check(values_seen >= 3, $sformatf("%0d ratios in the first 16 cycles", values_seen));
      check(changes >= 4, $sformatf("%0d ratio changes in the first 16 cycles", changes));
      check(ratios[2] != 30 || ratios[3] != 30 || ratios[4] != 30,
            "no modulation by the fifth cycle");
      // F falls by up to 700 LSB over the window, hence the wide band
      check(ratio_sum / CYCLES > midsweep_ratio(profile_value != 0) - 0.03 &&
            ratio_sum / CYCLES < midsweep_ratio(profile_value != 0) + 0.01,
            $sformatf("mean ratio %0.4f, mid-sweep %0.4f", ratio_sum / CYCLES,
                      midsweep_ratio(profile_value != 0)));
    end else if (spread_value == 0) begin
      check(values_seen == 1 && seen[30], "ratio not held at 30 with spread off");
    end

    if (midsweep) begin
      wait (cusps >= 2 || $realtime > 30000.0);
      check(cusps >= 2, "no bottom and top cusp within 30 us");
      check(cusp_f[0] == f_after(profile_value != 0, 400),
            $sformatf("bottom cusp F %0d, expected %0d", cusp_f[0], f_after(profile_value != 0, 400)));
      check(cusp_f[1] == 16352, $sformatf("top cusp F %0d, expected 16352", cusp_f[1]));
    end

    // P is sampled 2 ns into the cycle, so longer delays are not measured here
    if (delay_ps < 2000)
      check(delay_error_peak < 0.002, $sformatf("P delay off by %0.3f ns", delay_error_peak));
    check(band == band_expected && icp == icp_expected, "band or icp moved");
    check(lock == 1'b1, "lock lost");
    check(det_en == en, "detector enable differs from en while the divider runs");

    $display("mean ratio %0.4f over %0d cycles, %0d P changes, first ratios %0d %0d %0d %0d %0d %0d",
             ratio_sum / CYCLES, CYCLES, p_changes, ratios[0], ratios[1], ratios[2], ratios[3],
             ratios[4], ratios[5]);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "cosim smoke test failed");
    $finish;
  end

endmodule
