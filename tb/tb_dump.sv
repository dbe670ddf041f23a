// ----------------------------------------------------------------------------
// tb_dump.sv
// Divide sequence of a spread start, run and stop
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module tb_dump;

  localparam real PERIOD_NS = 10.0;

  logic        clk_ref      = 1'b0;
  logic        clk_div      = 1'b0;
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

  lilac_logic dut (
    .clk_ref, .clk_div, .rst_n,
    .write_enable, .address, .write_data, .read_data,
    .vctrl_low (1'b0), .vctrl_high (1'b0),
    .p, .band, .icp, .force_code, .en, .detector_enable, .lock
  );

  // ---------------------------------------------------------------- clocks
  // The divider follows the ratio as a locked loop would, one reference
  // period a cycle, 3.217 ns after the reference edge.
  always #5 clk_ref = ~clk_ref;

  int  dump_file = 0;
  bit  dumping   = 1'b0;
  int  cycles    = 0;
  real edge_ns   = 3.217;

  initial begin
    forever begin
      #(edge_ns - $realtime) clk_div = 1'b1;
      #0.001;
      if (dumping) begin
        $fdisplay(dump_file, "%0d", 16 + int'(p));
        cycles++;
      end
      edge_ns += PERIOD_NS;
      #(edge_ns - PERIOD_NS / 2.0 - $realtime) clk_div = 1'b0;
    end
  end

  task automatic write_register(input logic [3:0] where, input logic [15:0] value);
    @(negedge clk_ref);
    write_enable = 1'b1;
    address      = where;
    write_data   = value;
    @(negedge clk_ref);
    write_enable = 1'b0;
  endtask

  // ---------------------------------------------------------------- scenario
  // Manual mode closes the loop after the bias wait, lock follows 512 cycles
  // later, and the dump runs from 2 us before the spread start to 5 us after
  // the hand-off to N = 30.
  int          periods    = 4;
  int          triangular = 0;
  string       path;
  logic [15:0] control;

  initial begin
    if (!$value$plusargs("dump=%s", path))
      $fatal(1, "no +dump=FILE");
    void'($value$plusargs("periods=%d", periods));
    void'($value$plusargs("triangular=%d", triangular));
    dump_file = $fopen(path, "w");
    if (dump_file == 0)
      $fatal(1, "cannot open %s", path);

    #0.5 rst_n = 1'b0;
    #20  rst_n = 1'b1;
    repeat (5) @(posedge clk_ref);
    control = 16'h0060 | ((triangular != 0) ? 16'h0002 : 16'h0000);
    write_register(4'h0, control);
    wait (lock);
    #3000;

    dumping = 1'b1;
    #2000;
    write_register(4'h0, control | 16'h0001);
    wait (dut.division.mode == 2'd1);
    repeat (periods) @(posedge dut.slope.falling);
    write_register(4'h0, control);
    wait (dut.division.mode == 2'd2);
    wait (dut.division.mode == 2'd0);
    #5000;

    $fclose(dump_file);
    if (!lock)
      $fatal(1, "lock lost while dumping");
    $display("%0d ratios written to %s", cycles, path);
    $finish;
  end

endmodule
