// ----------------------------------------------------------------------------
// tb_spread.sv
// Spread profile testbench with an ideally locked divider
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module tb_spread;

  // ---------------------------------------------------------------- constants
  localparam int  K           = 200;
  localparam int  ALPHA       = 1;
  localparam int  BETA        = 3;
  localparam int  PERIODS     = 100;
  localparam real PERIOD_NS   = 10.0;
  localparam real SLOPE_NS    = 40.0;
  localparam real HALF_NS     = 2 * K * SLOPE_NS;

  localparam logic [3:0] ADDR_CONTROL = 4'h0;
  localparam logic [3:0] ADDR_D_HK    = 4'h1;
  localparam logic [3:0] ADDR_D_TRI   = 4'h2;
  localparam logic [3:0] ADDR_F_TOP   = 4'h3;
  localparam logic [3:0] ADDR_BAND    = 4'h4;
  localparam logic [3:0] ADDR_TRIM    = 4'h5;
  localparam logic [3:0] ADDR_STATUS  = 4'h8;

  // ---------------------------------------------------------------- device
  logic        clk_ref = 1'b0;
  logic        clk_div = 1'b0;
  logic        rst_n   = 1'b0;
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

  lilac_logic dut (
    .clk_ref, .clk_div, .rst_n,
    .write_enable, .address, .write_data, .read_data,
    .vctrl_low (1'b0), .vctrl_high (1'b0),
    .p, .band, .icp, .force_code, .en, .detector_enable, .lock
  );

  // ---------------------------------------------------------------- bookkeeping
  int checks   = 0;
  int failures = 0;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    end
  endtask

  // Rules held on every divider cycle count as one check each at the end,
  // and their messages are formatted only on a miss.
  localparam int RULES = 5;
  localparam int RATIO_RANGE = 0;
  localparam int RESIDUE     = 1;
  localparam int RAMP_RISES  = 2;
  localparam int P_OFF_HELD  = 3;
  localparam int CUSP_SEEN   = 4;

  string rule_names [RULES] = '{"ratio within 28 to 31", "MASH residue within 2",
                                "stop ramp rises", "P = 14 with spread off",
                                "cusp seen every half period"};
  int    misses [RULES] = '{0, 0, 0, 0, 0};

  task automatic expect_always(input bit condition, input int rule, input string message);
    if (!condition) begin
      misses[rule]++;
      if (misses[rule] <= 5)
        $display("MISS at %0.3f ns: %s: %s", $realtime, rule_names[rule], message);
    end
  endtask

  // ---------------------------------------------------------------- clocks
  always #5 clk_ref = ~clk_ref;

  // The oscillator follows the ratio as a locked loop would, so every divider
  // cycle lasts one reference period. The ratio is sampled just after each
  // rising edge.
  int  ratio;
  int  dump_file = 0;
  int  ratio_low = 99;
  int  ratio_high = 0;
  real edge_ns;
  bit  p_seen [16];

  initial begin
    string dump_path;
    if ($value$plusargs("dump=%s", dump_path)) begin
      dump_file = $fopen(dump_path, "w");
      if (dump_file == 0)
        $fatal(1, "cannot open %s", dump_path);
    end

    edge_ns = 3.217;
    forever begin
      #(edge_ns - $realtime) clk_div = 1'b1;
      #0.001;
      ratio = 16 + int'(p);
      if (dump_file != 0)
        $fdisplay(dump_file, "%0d", ratio);
      if (ratio < 28 || ratio > 31)
        expect_always(1'b0, RATIO_RANGE, $sformatf("ratio %0d", ratio));
      if (ratio < ratio_low)  ratio_low  = ratio;
      if (ratio > ratio_high) ratio_high = ratio;
      p_seen[p] = 1'b1;
      edge_ns += PERIOD_NS;
      #(edge_ns - PERIOD_NS / 2.0 - $realtime) clk_div = 1'b0;
    end
  end

  // ---------------------------------------------------------------- profile arithmetic
  // Units moved in one half period, from the slope count and mode accumulator.
  function automatic int half_units(input bit triangular);
    int accumulator = 0;
    int betas       = 0;
    int value;
    for (int i = 0; i < 2 * K; i++) begin
      value = (i < K) ? K - i : i - K;
      accumulator += value;
      if (accumulator >= 256) begin
        accumulator -= 256;
        betas++;
      end
    end
    if (triangular)
      return 2 * K * ALPHA;
    return 2 * K * ALPHA + betas * (BETA - ALPHA);
  endfunction

  function automatic int bottom_value(input int f_top, input bit triangular, input int d_hk,
                                      input int d_tri);
    int depth;
    depth = (half_units(triangular) * (triangular ? d_tri : d_hk)) >>> 8;
    return (f_top > depth) ? f_top - depth : 0;
  endfunction

  // ---------------------------------------------------------------- register model
  // shadow holds what was written, active what the running period uses
  bit shadow_enable     = 1'b0;
  bit shadow_triangular = 1'b0;
  int shadow_d_hk       = 795;
  int shadow_d_tri      = 1416;
  int shadow_f_top      = 16352;

  bit active_triangular;
  int active_d_hk;
  int active_d_tri;
  int active_f_top;

  task automatic take_shadow();
    active_triangular = shadow_triangular;
    active_d_hk       = shadow_d_hk;
    active_d_tri      = shadow_d_tri;
    active_f_top      = shadow_f_top;
  endtask

  task automatic write_register(input logic [3:0] where, input logic [15:0] value);
    @(negedge clk_ref);
    write_enable = 1'b1;
    address      = where;
    write_data   = value;
    @(posedge clk_ref);
    case (where)
      ADDR_CONTROL: begin
        shadow_enable     = value[0];
        shadow_triangular = value[1];
      end
      ADDR_D_HK:  shadow_d_hk  = value;
      ADDR_D_TRI: shadow_d_tri = value;
      ADDR_F_TOP: shadow_f_top = value;
      default: ;
    endcase
    @(negedge clk_ref);
    write_enable = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] where, output logic [15:0] value);
    @(negedge clk_ref);
    address = where;
    @(negedge clk_ref);
    value = read_data;
  endtask

  // ---------------------------------------------------------------- cusp monitor
  // A cusp is the step that turns the sign. F is checked on the clk_div cycle
  // before that step lands, when it still holds the end of the half period.
  localparam logic [1:0] IDLE  = 2'd0;
  localparam logic [1:0] RUN   = 2'd1;
  localparam logic [1:0] RAMP  = 2'd2;

  int  tops        = 0;
  int  bottoms     = 0;
  int  starts      = 0;
  int  stops       = 0;
  int  handoffs    = 0;
  bit  falling     = 1'b1;
  bit  spreading   = 1'b0;
  bit  stopping    = 1'b0;
  int  since_start = 0;
  int  since_idle  = 0;
  int  since_cusp  = 0;
  int  ramp_last   = 0;
  real residue     = 0.0;
  real residue_base = 0.0;
  real residue_peak = 0.0;
  real residue_low  = 0.0;
  real residue_high = -9.0;
  int  consumed [2] = '{16384, 16384};

  wire        arrived      = dut.division.arrived;
  wire        hold_run     = dut.division.hold_run;
  wire        hold_falling = dut.division.hold_falling;
  wire [1:0]  mode         = dut.division.mode;
  wire [14:0] f_value      = dut.division.f_value;

  // F taken by the MASH at this edge, 16384 while it idles at N = 30
  always @(posedge clk_div) begin
    consumed[1] = consumed[0];
    consumed[0] = (dut.division.mash_on && (mode == RUN || mode == RAMP)) ? int'(f_value) : 16384;
  end

  always @(negedge clk_div) begin
    if (rst_n) begin

      // steps, starts and stops
      if (arrived && hold_run && mode == RUN && hold_falling != falling) begin
        if (hold_falling) begin
          check(int'(f_value) == active_f_top,
                $sformatf("top cusp F %0d, expected %0d", f_value, active_f_top));
          check(shadow_enable, "spread ran on past a top cusp after it was disabled");
          take_shadow();
          tops++;
        end else begin
          check(int'(f_value) == bottom_value(active_f_top, active_triangular, active_d_hk,
                                              active_d_tri),
                $sformatf("bottom cusp F %0d, expected %0d", f_value,
                          bottom_value(active_f_top, active_triangular, active_d_hk,
                                       active_d_tri)));
          bottoms++;
        end
        falling    = hold_falling;
        since_cusp = 0;
      end else if (arrived && hold_run && mode != RUN) begin
        since_cusp  = 0;
        check(shadow_enable, "spread started without enable");
        take_shadow();
        falling     = 1'b1;
        spreading   = 1'b1;
        stopping    = 1'b0;
        since_start = 0;
        if (mode == IDLE)
          residue_base = residue;
        starts++;
      end else if (arrived && !hold_run && mode == RUN) begin
        check(int'(f_value) == active_f_top,
              $sformatf("stop away from top cusp, F %0d, expected %0d", f_value, active_f_top));
        check(!falling, "stop before a rising half was complete");
        check(!shadow_enable, "spread stopped while enabled");
        spreading = 1'b0;
        stopping  = 1'b1;
        ramp_last = 0;
        stops++;
      end

      // Divisions sent less those asked for, with the MASH's one-cycle
      // latency. It stays within (-2, 2) and is never reset, so any phase
      // step that a start or stop leaves behind accumulates here. A hand-off
      // must leave it where it was at the start from N = 30.
      residue += (int'(p) - 13) - consumed[1] / 16384.0;
      if (residue > residue_peak)  residue_peak = residue;
      if (-residue > residue_peak) residue_peak = -residue;
      if (!(residue < 2.0 && residue > -2.0))
        expect_always(1'b0, RESIDUE, $sformatf("%f", residue));

      if (spreading) begin
        since_start++;
        since_cusp++;
        if (since_cusp > int'(HALF_NS / PERIOD_NS) + 8)
          expect_always(1'b0, CUSP_SEEN, $sformatf("%0d cycles", since_cusp));
        if (since_start == 3)
          check(int'(f_value) == active_f_top,
                $sformatf("start F %0d, expected %0d", f_value, active_f_top));
      end

      // ramp rises to 16384
      if (stopping && mode == RAMP) begin
        if (int'(f_value) < ramp_last)
          expect_always(1'b0, RAMP_RISES, $sformatf("%0d to %0d", ramp_last, f_value));
        ramp_last = int'(f_value);
      end
      if (stopping && mode == IDLE) begin
        stopping = 1'b0;
        handoffs++;
        if (residue - residue_base < residue_low)  residue_low  = residue - residue_base;
        if (residue - residue_base > residue_high) residue_high = residue - residue_base;
        check(residue - residue_base < 0.0001 && residue - residue_base > -0.0001,
              $sformatf("residue %f left at the hand-off", residue - residue_base));
      end

      if (mode == IDLE && !stopping) begin
        since_idle++;
        if (since_idle >= 2)
          if (p != 4'd14)
            expect_always(1'b0, P_OFF_HELD, $sformatf("P %0d", p));
      end else begin
        since_idle = 0;
      end
    end
  end

  // ---------------------------------------------------------------- scenario helpers
  task automatic wait_top();
    int seen = tops;
    wait (tops > seen);
  endtask

  task automatic wait_bottom();
    int seen = bottoms;
    wait (bottoms > seen);
  endtask

  // Writes one spread control at a fraction of a half period, then lets the
  // landing top cusp and one more period go by under the monitor.
  task automatic write_case(input logic [3:0] where, input logic [15:0] value, input bit rising,
                            input int quarter);
    if (rising) wait_bottom();
    else        wait_top();
    #(quarter * HALF_NS / 4.0);
    write_register(where, value);
    wait_top();
    wait_top();
  endtask

  task automatic stop_case(input bit rising, input int quarter);
    int seen_stops = stops;
    if (rising) wait_bottom();
    else        wait_top();
    #(quarter * HALF_NS / 4.0);
    write_register(ADDR_CONTROL, control_word(1'b0, shadow_triangular));
    wait (stops > seen_stops);
    #60000;
  endtask

  task automatic enable_case(input bit rising, input int quarter);
    int seen_stops;
    int seen_starts;
    if (rising) wait_bottom();
    else        wait_top();
    #(quarter * HALF_NS / 4.0);
    seen_stops = stops;
    write_register(ADDR_CONTROL, control_word(1'b0, shadow_triangular));
    wait (stops > seen_stops);
    #(HALF_NS / 8.0);
    seen_starts = starts;
    write_register(ADDR_CONTROL, control_word(1'b1, shadow_triangular));
    wait (starts > seen_starts);
    wait_top();
    wait_top();
  endtask

  function automatic logic [15:0] control_word(input bit enable, input bit triangular);
    return 16'h0060 | 16'(triangular) << 1 | 16'(enable);
  endfunction

  // ---------------------------------------------------------------- scenario
  logic [15:0] value;
  int          d_hk_values  [8] = '{811, 779, 800, 790, 4095, 770, 805, 795};
  int          d_tri_values [8] = '{1430, 1400, 1450, 1380, 1500, 1200, 1420, 1416};
  int          f_top_values [8] = '{16000, 16383, 1500, 16300, 15872, 16100, 15950, 16352};
  real         started_at;

  initial begin
    take_shadow();

    // reset values
    #101 rst_n = 1'b1;
    repeat (20) @(negedge clk_ref);
    check(p == 4'd14, "P after reset");
    check(band == 4'd8, "band after reset");
    check(icp == 6'd32, "icp after reset");
    check(force_code == 2'd2, "force after reset");
    check(en == 1'b1, "en after reset");
    check(detector_enable == 1'b0, "detector enable after reset");
    check(lock == 1'b0, "lock after reset");
    read_register(ADDR_CONTROL, value);
    check(value == 16'h0020, $sformatf("CONTROL reads %h", value));
    read_register(ADDR_D_HK, value);
    check(value == 16'd795, $sformatf("D_HK reads %0d", value));
    read_register(ADDR_D_TRI, value);
    check(value == 16'd1416, $sformatf("D_TRI reads %0d", value));
    read_register(ADDR_F_TOP, value);
    check(value == 16'd16352, $sformatf("F_TOP reads %0d", value));
    read_register(ADDR_BAND, value);
    check(value == 16'd8, $sformatf("BAND reads %0d", value));
    read_register(ADDR_TRIM, value);
    check(value == 16'd32, $sformatf("TRIM reads %0d", value));
    read_register(ADDR_STATUS, value);
    check(value == 16'h0800, $sformatf("STATUS reads %h", value));

    // Manual mode closes the loop on the manual band and trim after the bias
    // wait. The divider here always matches the reference, so lock follows.
    write_register(ADDR_BAND, 16'd5);
    write_register(ADDR_TRIM, 16'd47);
    write_register(ADDR_CONTROL, 16'h0000);
    write_register(ADDR_CONTROL, control_word(1'b0, 1'b0));
    #3000;
    check(band == 4'd5 && icp == 6'd47 && force_code == 2'd0 && detector_enable,
          "manual controls do not follow the registers");
    check(lock == 1'b0, "lock before the lock window");
    #6000;
    check(lock == 1'b1, "no lock in manual mode");
    read_register(ADDR_STATUS, value);
    check(value == 16'h0501, $sformatf("STATUS reads %h in lock", value));
    #2000;

    // Hershey-Kiss
    started_at = $realtime;
    write_register(ADDR_CONTROL, control_word(1'b1, 1'b0));
    repeat (PERIODS) wait_top();
    $display("Hershey-Kiss: %0d periods in %0.1f us", PERIODS, ($realtime - started_at) / 1000.0);

    // shadow writes at 0, 1/4, 1/2 and 3/4 of each half period
    for (int i = 0; i < 8; i++)
      write_case(ADDR_D_HK, 16'(d_hk_values[i]), i >= 4, i % 4);
    for (int i = 0; i < 8; i++)
      write_case(ADDR_F_TOP, 16'(f_top_values[i]), i >= 4, i % 4);
    for (int i = 0; i < 8; i++)
      enable_case(i >= 4, i % 4);
    for (int i = 0; i < 8; i++)
      write_case(ADDR_CONTROL, control_word(1'b1, (i % 2) == 0), i >= 4, i % 4);

    // triangular
    write_case(ADDR_CONTROL, control_word(1'b1, 1'b1), 1'b0, 2);
    started_at = $realtime;
    repeat (PERIODS) wait_top();
    $display("triangular: %0d periods in %0.1f us", PERIODS, ($realtime - started_at) / 1000.0);

    for (int i = 0; i < 8; i++)
      write_case(ADDR_D_TRI, 16'(d_tri_values[i]), i >= 4, i % 4);

    // full stop, ramp and hand-off in each profile
    stop_case(1'b1, 2);
    check(handoffs == 1 && p == 4'd14, $sformatf("%0d hand-offs after a triangular stop", handoffs));
    write_register(ADDR_CONTROL, control_word(1'b1, 1'b0));
    repeat (3) wait_top();
    stop_case(1'b0, 1);
    check(handoffs == 2 && p == 4'd14, $sformatf("%0d hand-offs after a Hershey-Kiss stop", handoffs));

    // coverage and summary
    for (int rule = 0; rule < RULES; rule++)
      check(misses[rule] == 0, $sformatf("%s missed on %0d cycles", rule_names[rule], misses[rule]));
    for (int value_p = 12; value_p <= 15; value_p++)
      check(p_seen[value_p], $sformatf("P never took %0d", value_p));
    check(ratio_low == 28 && ratio_high == 31,
          $sformatf("ratio spanned %0d to %0d", ratio_low, ratio_high));

    check(lock == 1'b1, "lock lost during the spread test");
    read_register(ADDR_STATUS, value);
    check(value[1] == 1'b0, "sticky loss of lock set during the spread test");
    $display("tops = %0d, bottoms = %0d, starts = %0d, stops = %0d", tops, bottoms, starts, stops);
    $display("ratio %0d to %0d, MASH residue peak %0.3f, %0d hand-offs with residue %0.4f to %0.4f",
             ratio_low, ratio_high, residue_peak, handoffs, residue_low, residue_high);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (dump_file != 0)
      $fclose(dump_file);
    if (failures != 0)
      $fatal(1, "spread test failed");
    $finish;
  end

endmodule
