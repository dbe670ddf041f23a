// ----------------------------------------------------------------------------
// lilac_div_count.sv
// Divided-clock edge counter sampled from clk_ref
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module lilac_div_count (
  input  logic        clk_ref,
  input  logic        rst_ref_n,
  input  logic        clk_div,
  input  logic        rst_div_n,

  // clk_ref side
  input  logic        request,
  output logic        sampled,
  output logic [15:0] snapshot
);

  // ---------------------------------------------------------------- clk_div side
  logic        request_meta;
  logic        request_sync;
  logic        request_seen;
  logic [15:0] count;
  logic [15:0] held;
  logic        acknowledge;

  // The snapshot is taken on the change of the second synchronizer stage and
  // then held until the next request, which clk_ref sends only after this
  // acknowledge has come back.
  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      request_meta <= 1'b0;
      request_sync <= 1'b0;
      request_seen <= 1'b0;
      count        <= 16'd0;
      held         <= 16'd0;
      acknowledge  <= 1'b0;
    end else begin
      request_meta <= request;
      request_sync <= request_meta;
      request_seen <= request_sync;
      count        <= count + 16'd1;

      if (request_sync ^ request_seen) begin
        held        <= count;
        acknowledge <= request_sync;
      end
    end
  end

  // ---------------------------------------------------------------- clk_ref side
  logic acknowledge_meta;
  logic acknowledge_sync;
  logic acknowledge_seen;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      acknowledge_meta <= 1'b0;
      acknowledge_sync <= 1'b0;
      acknowledge_seen <= 1'b0;
      sampled          <= 1'b0;
      snapshot         <= 16'd0;
    end else begin
      acknowledge_meta <= acknowledge;
      acknowledge_sync <= acknowledge_meta;
      acknowledge_seen <= acknowledge_sync;
      sampled          <= acknowledge_sync ^ acknowledge_seen;

      if (acknowledge_sync ^ acknowledge_seen)
        snapshot <= held;
    end
  end

endmodule
