// ----------------------------------------------------------------------------
// lilac_logic.sv
// Logic top of the spread-spectrum clock
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module lilac_logic (
  input  logic        clk_ref,
  input  logic        clk_div,
  input  logic        rst_n,

  // register port, clk_ref domain
  input  logic        write_enable,
  input  logic [3:0]  address,
  input  logic [15:0] write_data,
  output logic [15:0] read_data,

  // window comparators on vctrl, asynchronous
  input  logic        vctrl_low,
  input  logic        vctrl_high,

  // analog controls
  output logic [3:0]  p,
  output logic [3:0]  band,
  output logic [5:0]  icp,
  output logic [1:0]  force_code,
  output logic        en,
  output logic        detector_enable,
  output logic        lock
);

  // ---------------------------------------------------------------- reset synchronizers
  logic [1:0] reset_ref_chain;
  logic [1:0] reset_div_chain;
  logic       rst_ref_n;
  logic       rst_div_n;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      reset_ref_chain <= 2'b00;
    else
      reset_ref_chain <= {reset_ref_chain[0], 1'b1};
  end

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n)
      reset_div_chain <= 2'b00;
    else
      reset_div_chain <= {reset_div_chain[0], 1'b1};
  end

  assign rst_ref_n = reset_ref_chain[1];
  assign rst_div_n = reset_div_chain[1];

  // ---------------------------------------------------------------- registers
  logic        spread_enable;
  logic        triangular;
  logic        recalibrate_enable;
  logic [1:0]  manual_force;
  logic        analog_enable;
  logic        manual;
  logic [11:0] d_hk;
  logic [11:0] d_tri;
  logic [13:0] f_top;
  logic [3:0]  manual_band;
  logic [5:0]  manual_trim;

  logic        lock_lost;
  logic        calibration_done;
  logic        calibration_failed;
  logic        vctrl_outside;
  logic [15:0] gain_count;
  logic [3:0]  state_code;

  lilac_regs registers (
    .clk                (clk_ref),
    .rst_n              (rst_ref_n),
    .write_enable       (write_enable),
    .address            (address),
    .write_data         (write_data),
    .read_data          (read_data),
    .spread_enable      (spread_enable),
    .triangular         (triangular),
    .recalibrate_enable (recalibrate_enable),
    .force_code         (manual_force),
    .analog_enable      (analog_enable),
    .manual             (manual),
    .d_hk               (d_hk),
    .d_tri              (d_tri),
    .f_top              (f_top),
    .manual_band        (manual_band),
    .manual_trim        (manual_trim),
    .lock               (lock),
    .lock_lost          (lock_lost),
    .calibration_done   (calibration_done),
    .calibration_failed (calibration_failed),
    .vctrl_outside      (vctrl_outside),
    .chosen_band        (band),
    .trim_code          (icp),
    .gain_count         (gain_count),
    .state              (state_code)
  );

  // ---------------------------------------------------------------- sequencer
  logic        request;
  logic        sampled;
  logic [15:0] snapshot;
  logic        spread_request;
  logic        spread_ready;
  logic        spread_allow;

  lilac_sequencer sequencer (
    .clk                (clk_ref),
    .rst_n              (rst_ref_n),
    .analog_enable      (analog_enable),
    .manual             (manual),
    .recalibrate_enable (recalibrate_enable),
    .manual_force       (manual_force),
    .manual_band        (manual_band),
    .manual_trim        (manual_trim),
    .vctrl_low          (vctrl_low),
    .vctrl_high         (vctrl_high),
    .request            (request),
    .sampled            (sampled),
    .snapshot           (snapshot),
    .spread_request     (spread_request),
    .spread_ready       (spread_ready),
    .spread_allow       (spread_allow),
    .band               (band),
    .icp                (icp),
    .force_code         (force_code),
    .detector_enable    (detector_enable),
    .lock               (lock),
    .lock_lost          (lock_lost),
    .calibration_done   (calibration_done),
    .calibration_failed (calibration_failed),
    .vctrl_outside      (vctrl_outside),
    .gain_count         (gain_count),
    .state_code         (state_code)
  );

  lilac_div_count counter (
    .clk_ref   (clk_ref),
    .rst_ref_n (rst_ref_n),
    .clk_div   (clk_div),
    .rst_div_n (rst_div_n),
    .request   (request),
    .sampled   (sampled),
    .snapshot  (snapshot)
  );

  // ---------------------------------------------------------------- spread modulators
  logic        toggle;
  logic        bundle_run;
  logic        bundle_falling;
  logic        bundle_mode;
  logic        bundle_triangular;
  logic [11:0] bundle_d;
  logic [13:0] bundle_f_top;

  lilac_slope_mod #(.K(200)) slope (
    .clk_ref           (clk_ref),
    .rst_n             (rst_ref_n),
    .allow             (spread_allow),
    .spread_enable     (spread_enable),
    .triangular        (triangular),
    .d_hk              (d_hk),
    .d_tri             (d_tri),
    .f_top             (f_top),
    .toggle            (toggle),
    .bundle_run        (bundle_run),
    .bundle_falling    (bundle_falling),
    .bundle_mode       (bundle_mode),
    .bundle_triangular (bundle_triangular),
    .bundle_d          (bundle_d),
    .bundle_f_top      (bundle_f_top)
  );

  lilac_div_mod #(.ALPHA(1), .BETA(3)) division (
    .clk_div           (clk_div),
    .rst_n             (rst_div_n),
    .spread_request    (spread_request),
    .spread_ready      (spread_ready),
    .toggle            (toggle),
    .bundle_run        (bundle_run),
    .bundle_falling    (bundle_falling),
    .bundle_mode       (bundle_mode),
    .bundle_triangular (bundle_triangular),
    .bundle_d          (bundle_d),
    .bundle_f_top      (bundle_f_top),
    .p                 (p)
  );

  assign en = analog_enable;

endmodule
