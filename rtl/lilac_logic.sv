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

  // analog controls
  output logic [3:0]  p,
  output logic [3:0]  band,
  output logic [5:0]  icp,
  output logic [1:0]  force_code,
  output logic        en,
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
  /* verilator lint_off UNUSEDSIGNAL */
  logic        recalibrate_enable;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [1:0]  manual_force;
  logic        analog_enable;
  logic [11:0] d_hk;
  logic [11:0] d_tri;
  logic [13:0] f_top;
  logic [3:0]  manual_band;
  logic [5:0]  manual_trim;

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
    .d_hk               (d_hk),
    .d_tri              (d_tri),
    .f_top              (f_top),
    .manual_band        (manual_band),
    .manual_trim        (manual_trim),
    .lock               (1'b0),
    .lock_lost          (1'b0),
    .calibration_done   (1'b0),
    .calibration_failed (1'b0),
    .vctrl_outside      (1'b0),
    .chosen_band        (4'd0),
    .trim_code          (6'd0),
    .gain_count         (16'd0)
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
    .toggle            (toggle),
    .bundle_run        (bundle_run),
    .bundle_falling    (bundle_falling),
    .bundle_mode       (bundle_mode),
    .bundle_triangular (bundle_triangular),
    .bundle_d          (bundle_d),
    .bundle_f_top      (bundle_f_top),
    .p                 (p)
  );

  // ---------------------------------------------------------------- manual analog controls
  // The start-up sequencer, band search, trim and lock detector are not built
  // yet. Until they are, band, icp, force and en come from the manual
  // registers, lock and the status fields read 0, and recalibrate enable has
  // no effect.
  assign band       = manual_band;
  assign icp        = manual_trim;
  assign force_code = manual_force;
  assign en         = analog_enable;
  assign lock       = 1'b0;

endmodule
