// =============================================================================
// lilac_cosim_divider.sv         logic wrapper with a behavioural divider
// =============================================================================
// Settling run of the lock bench: the oscillator is an XSPICE d_osc fitted to
// the oscillator bench, and this wrapper divides its edges by 16 + P, where P
// comes from the modulators in the logic. Plusargs as lilac_cosim, plus
// +fb_delay_ps (divider input to fb, from the transistor run).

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
  // As in the transistor divider, the P word launched at output edge k sets
  // the cycle that starts at edge k + 2. At each edge the bus still holds the
  // word launched one edge earlier, so one stored word gives that latency.
  real fb_delay_ns = 0.0;
  int  delay_ps;
  int  count  = 0;
  int  ratio  = 30;
  int  stored = 30;

  initial
    if ($value$plusargs("fb_delay_ps=%d", delay_ps))
      fb_delay_ns = delay_ps / 1000.0;

  always @(posedge vco_clk) begin
    count = count + 1;
    if (count == ratio / 2)
      fb <= #(fb_delay_ns) 1'b0;
    if (count >= ratio) begin
      count  = 0;
      ratio  = stored;
      stored = 16 + p;
      fb <= #(fb_delay_ns) 1'b1;
    end
  end

endmodule
