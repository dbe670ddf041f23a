// ----------------------------------------------------------------------------
// lilac_cosim.sv
// Logic wrapper for the ngspice d_cosim bench
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module lilac_cosim (
  input  logic [4:0]  din,
  output logic [18:0] dout
);

  // ---------------------------------------------------------------- ports
  logic       clk_ref;
  logic       clk_div;
  logic       rst_n;
  logic [3:0] p;
  logic [3:0] p_delayed;
  logic [3:0] band;
  logic [5:0] icp;
  logic [1:0] force_code;
  logic       en;
  logic       lock;

  logic       power_on;
  logic       vctrl_low;
  logic       vctrl_high;
  logic       sequencer_detector_enable;
  logic       detector_enable;

  // power_on only gives the logic an event at the start of the run, because
  // d_cosim passes new outputs to ngspice only when an input changes.
  assign {clk_ref, clk_div, power_on, vctrl_low, vctrl_high} = din;
  assign dout = {lock, en, detector_enable, force_code, band, icp, p_delayed};

  // The divider's first output cycle after the operating point is partial, so
  // the sequencer's enable reaches the detector only from the first falling
  // edge of clk_div. On silicon the loop closes long after the divider starts.
  logic divider_seen = 1'b0;
  logic divider_running = 1'b0;

  always @(posedge clk_div) divider_seen <= 1'b1;
  always @(negedge clk_div) if (divider_seen) divider_running <= 1'b1;

  assign detector_enable = sequencer_detector_enable & divider_running;

  lilac_logic core (
    .clk_ref         (clk_ref),
    .clk_div         (clk_div),
    .rst_n           (rst_n),
    .write_enable    (1'b0),
    .address         (4'd0),
    .write_data      (16'd0),
    .read_data       (),
    .vctrl_low       (vctrl_low),
    .vctrl_high      (vctrl_high),
    .p               (p),
    .band            (band),
    .icp             (icp),
    .force_code      (force_code),
    .en              (en),
    .detector_enable (sequencer_detector_enable),
    .lock            (lock)
  );

  // ---------------------------------------------------------------- P output delay
  // Transport delay, so that every P change reaches the divider even when
  // the delay is longer than a clk_div cycle. The delayed copy starts at the
  // reset value to avoid driving X into the divider for the first delay.
  real p_delay_ns = 0.0;

  initial p_delayed = 4'd14;

  always @(p)
    p_delayed <= #(p_delay_ns) p;

  // ---------------------------------------------------------------- reset and presets
  // The reset synchronizers are released together with the presets, so the
  // first edges of either clock already see the preset state.
  int band_value    = 8;
  int icp_value     = 32;
  int spread_value;
  int profile_value;
  int delay_ps;

  initial begin
    rst_n = 1'b0;

    if ($value$plusargs("p_delay_ps=%d", delay_ps))
      p_delay_ns = delay_ps / 1000.0;

    // Presets land at 1 ps, before the first power_on event at about 2.5 ps
    #0.001 rst_n = 1'b1;
    core.reset_ref_chain = 2'b11;
    core.reset_div_chain = 2'b11;

    void'($value$plusargs("band=%d", band_value));
    void'($value$plusargs("icp=%d", icp_value));
    if ($value$plusargs("profile=%d", profile_value))
      core.registers.triangular = (profile_value != 0);
    if ($value$plusargs("spread=%d", spread_value))
      core.registers.spread_enable = (spread_value != 0);

    preset_locked(4'(band_value), 6'(icp_value));

    if ($test$plusargs("midsweep") && core.registers.spread_enable)
      preset_midsweep();
  end

  // ---------------------------------------------------------------- locked preset
  // Calibration done, loop closed and lock declared. The sampler starts with
  // no previous snapshot, so the running difference takes its zero from the
  // first sample after the reference starts and never from the idle time
  // before it.
  task automatic preset_locked(input logic [3:0] band_preset, input logic [5:0] icp_preset);
    core.sequencer.state            = core.sequencer.LOCKED;
    core.sequencer.timer            = 16'd0;
    core.sequencer.measuring        = 1'b0;
    core.sequencer.band             = band_preset;
    core.sequencer.icp              = icp_preset;
    core.sequencer.force_code       = 2'b00;
    core.sequencer.detector_enable  = 1'b1;
    core.sequencer.lock             = 1'b1;
    core.sequencer.calibration_done = 1'b1;
    core.sequencer.difference       = 8'sd0;
    core.sequencer.good_cycles      = 16'(core.sequencer.LOCK_WINDOW);
    core.sequencer.ready_chain      = 2'b11;
    core.division.enable_meta       = 1'b1;
    core.division.enable_sync       = 1'b1;
    core.division.spread_ready      = 1'b1;
  endtask

  // ---------------------------------------------------------------- mid-sweep preset
  // Places both modulators half way down a falling half period, with the
  // slope counter at 0 and the crossing idle after its last step.
  task automatic preset_midsweep();
    int          k;
    int          alpha;
    int          beta;
    int          accumulator;
    int          units;
    bit          mode;
    bit          triangular;
    logic [11:0] d;
    logic [13:0] f_top;
    int          f_value;

    k          = core.slope.K;
    alpha      = core.division.ALPHA;
    beta       = core.division.BETA;
    triangular = core.registers.triangular;
    d          = triangular ? core.registers.d_tri : core.registers.d_hk;
    f_top      = core.registers.f_top;

    // steps for counts K down to 1
    accumulator = 0;
    units       = 0;
    mode        = 1'b0;
    for (int count = k; count >= 1; count--) begin
      accumulator += count;
      mode = (accumulator >= 256);
      if (mode)
        accumulator -= 256;
      units += (mode && !triangular) ? beta : alpha;
    end

    // slope modulator
    core.slope.run               = 1'b1;
    core.slope.count             = 8'd0;
    core.slope.down              = 1'b0;
    core.slope.falling           = 1'b1;
    core.slope.accumulator       = 8'(accumulator);
    core.slope.active_triangular = triangular;
    core.slope.active_d          = d;
    core.slope.active_f_top      = f_top;
    core.slope.bundle_run        = 1'b1;
    core.slope.bundle_falling    = 1'b1;
    core.slope.bundle_mode       = mode;
    core.slope.bundle_triangular = triangular;
    core.slope.bundle_d          = d;
    core.slope.bundle_f_top      = f_top;

    // crossing, idle
    core.division.toggle_meta     = core.slope.toggle;
    core.division.toggle_sync     = core.slope.toggle;
    core.division.toggle_seen     = core.slope.toggle;
    core.division.arrived         = 1'b0;
    core.division.hold_run        = 1'b1;
    core.division.hold_falling    = 1'b1;
    core.division.hold_mode       = mode;
    core.division.hold_triangular = triangular;
    core.division.hold_d          = d;
    core.division.hold_f_top      = f_top;

    // profile counter, F and MASH
    f_value = int'(f_top) - ((units * int'(d)) >>> 8);
    core.division.mode           = core.division.RUN;
    core.division.f_top          = f_top;
    core.division.profile        = 24'(units * int'(d));
    core.division.f_value        = 14'((f_value > 0) ? f_value : 0);
    core.division.mash_on        = 1'b1;
    core.division.accumulator1   = 14'd0;
    core.division.accumulator2   = 14'd0;
    core.division.carry1_delayed = 1'b0;
    core.division.carry2_delayed = 1'b0;
    core.division.p              = 4'd13;
  endtask

endmodule
