// ----------------------------------------------------------------------------
// lilac_regs.sv
// Control and status registers on the reference clock
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// ---------------------------------------------------------------- register map
//
//  addr  name        bits   field                  access  reset
//  0x0   CONTROL     0      spread_enable          rw *    0
//                    1      triangular             rw *    0
//                    2      recalibrate_enable     rw      0
//                    4:3    force_code             rw      0
//                    5      analog_enable          rw      1
//                    6      manual                 rw      0
//  0x1   D_HK        11:0   d_hk                   rw *    795
//  0x2   D_TRI       11:0   d_tri                  rw *    1416
//  0x3   F_TOP       13:0   f_top                  rw *    16352
//  0x4   BAND        3:0    manual_band            rw      8
//  0x5   TRIM        5:0    manual_trim            rw      32
//  0x8   STATUS      0      lock                   ro      0
//                    1      lock_lost              w1c     0
//                    2      calibration_done       ro      0
//                    3      calibration_failed     ro      0
//                    4      vctrl_outside          ro      0
//                    11:8   chosen_band            ro      0
//  0x9   TRIM_CODE   5:0    trim_code              ro      0
//  0xA   GAIN_COUNT  15:0   gain_count             ro      0
//  0xB   SEQUENCER   3:0    state                  ro      0
//
//  * shadow field, taken up by the slope modulator at the next top cusp
//
//  With manual set, the sequencer skips calibration and closes the loop on
//  manual_band, manual_trim and force_code. Otherwise force_code is unused.
//
//  Reads return the addressed register one clk_ref cycle later. Unused bits
//  and unused addresses read 0.

module lilac_regs (
  input  logic        clk,
  input  logic        rst_n,

  // register port
  input  logic        write_enable,
  input  logic [3:0]  address,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0] write_data,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [15:0] read_data,

  // control fields
  output logic        spread_enable,
  output logic        triangular,
  output logic        recalibrate_enable,
  output logic [1:0]  force_code,
  output logic        analog_enable,
  output logic        manual,
  output logic [11:0] d_hk,
  output logic [11:0] d_tri,
  output logic [13:0] f_top,
  output logic [3:0]  manual_band,
  output logic [5:0]  manual_trim,

  // status inputs
  input  logic        lock,
  input  logic        lock_lost,
  input  logic        calibration_done,
  input  logic        calibration_failed,
  input  logic        vctrl_outside,
  input  logic [3:0]  chosen_band,
  input  logic [5:0]  trim_code,
  input  logic [15:0] gain_count,
  input  logic [3:0]  state
);

  // ---------------------------------------------------------------- addresses
  localparam logic [3:0] ADDR_CONTROL    = 4'h0;
  localparam logic [3:0] ADDR_D_HK       = 4'h1;
  localparam logic [3:0] ADDR_D_TRI      = 4'h2;
  localparam logic [3:0] ADDR_F_TOP      = 4'h3;
  localparam logic [3:0] ADDR_BAND       = 4'h4;
  localparam logic [3:0] ADDR_TRIM       = 4'h5;
  localparam logic [3:0] ADDR_STATUS     = 4'h8;
  localparam logic [3:0] ADDR_TRIM_CODE  = 4'h9;
  localparam logic [3:0] ADDR_GAIN_COUNT = 4'hA;
  localparam logic [3:0] ADDR_SEQUENCER  = 4'hB;

  logic lock_lost_sticky;

  // ---------------------------------------------------------------- writes
  // Analog enable resets high so that the loop starts from power-up without
  // a register write.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      spread_enable      <= 1'b0;
      triangular         <= 1'b0;
      recalibrate_enable <= 1'b0;
      force_code         <= 2'd0;
      analog_enable      <= 1'b1;
      manual             <= 1'b0;
      d_hk               <= 12'd795;
      d_tri              <= 12'd1416;
      f_top              <= 14'd16352;
      manual_band        <= 4'd8;
      manual_trim        <= 6'd32;
    end else if (write_enable) begin
      case (address)
        ADDR_CONTROL: begin
          spread_enable      <= write_data[0];
          triangular         <= write_data[1];
          recalibrate_enable <= write_data[2];
          force_code         <= write_data[4:3];
          analog_enable      <= write_data[5];
          manual             <= write_data[6];
        end
        ADDR_D_HK:  d_hk        <= write_data[11:0];
        ADDR_D_TRI: d_tri       <= write_data[11:0];
        ADDR_F_TOP: f_top       <= write_data[13:0];
        ADDR_BAND:  manual_band <= write_data[3:0];
        ADDR_TRIM:  manual_trim <= write_data[5:0];
        default: ;
      endcase
    end
  end

  // ---------------------------------------------------------------- sticky loss of lock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      lock_lost_sticky <= 1'b0;
    else if (lock_lost)
      lock_lost_sticky <= 1'b1;
    else if (write_enable && address == ADDR_STATUS && write_data[1])
      lock_lost_sticky <= 1'b0;
  end

  // ---------------------------------------------------------------- reads
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_data <= 16'd0;
    end else begin
      read_data <= 16'd0;
      case (address)
        ADDR_CONTROL:    read_data[6:0]  <= {manual, analog_enable, force_code, recalibrate_enable,
                                             triangular, spread_enable};
        ADDR_D_HK:       read_data[11:0] <= d_hk;
        ADDR_D_TRI:      read_data[11:0] <= d_tri;
        ADDR_F_TOP:      read_data[13:0] <= f_top;
        ADDR_BAND:       read_data[3:0]  <= manual_band;
        ADDR_TRIM:       read_data[5:0]  <= manual_trim;
        ADDR_STATUS:     read_data[11:0] <= {chosen_band, 3'd0, vctrl_outside, calibration_failed,
                                             calibration_done, lock_lost_sticky, lock};
        ADDR_TRIM_CODE:  read_data[5:0]  <= trim_code;
        ADDR_GAIN_COUNT: read_data       <= gain_count;
        ADDR_SEQUENCER:  read_data[3:0]  <= state;
        default: ;
      endcase
    end
  end

endmodule
