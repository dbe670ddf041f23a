// =============================================================================
// lilac_cosim_divider.sv         logic wrapper with a behavioural divider
// =============================================================================
// Settling run of the lock bench: the oscillator is an XSPICE d_osc fitted to
// the oscillator bench, and this wrapper divides its edges by 16 + P, where P
// comes from the modulators in the logic. Plusargs as lilac_cosim, plus
// +fb_delay_ps (divider input to fb, from the transistor run) and
// +sample_cycle (input cycles into an output cycle at which P is read).

`timescale 1ns/1ps

module lilac_cosim_divider (
  input  logic [2:0]  din,
  output logic [19:0] dout
);

  logic        clk_ref;
  logic        vco_clk;
  logic        power_on;
  logic        fb = 1'b0;
  logic [18:0] logic_out;
  logic [3:0]  p;

  assign {clk_ref, vco_clk, power_on} = din;
  assign dout = {logic_out, fb};
  assign p    = logic_out[3:0];

  lilac_cosim core (
    .din  ({clk_ref, fb, power_on}),
    .dout (logic_out)
  );

  // ---------------------------------------------------------------- divider
  // The ratio of each output cycle is read from P a fixed number of input
  // cycles after the cycle starts, where the 2/3 chain takes its word.
  real fb_delay_ns = 0.0;
  int  delay_ps;
  int  sample_cycle = 14;
  int  count = 0;
  int  ratio = 30;

  initial begin
    if ($value$plusargs("fb_delay_ps=%d", delay_ps))
      fb_delay_ns = delay_ps / 1000.0;
    void'($value$plusargs("sample_cycle=%d", sample_cycle));
  end

  always @(posedge vco_clk) begin
    count = count + 1;
    if (count == sample_cycle)
      ratio = 16 + p;
    if (count == ratio / 2)
      fb <= #(fb_delay_ns) 1'b0;
    if (count >= ratio) begin
      count = 0;
      fb <= #(fb_delay_ns) 1'b1;
    end
  end

endmodule
