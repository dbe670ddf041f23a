// =============================================================================
// lilac_cosim_divider.sv         logic wrapper with a behavioural divider
// =============================================================================
// Settling run of the lock bench. A d_osc stands for oscillator and divider
// together: it runs at the fitted oscillator frequency divided by the ratio
// that this wrapper drives, so only divider edges reach ngspice. Plusargs as
// lilac_cosim.

`timescale 1ns/1ps

module lilac_cosim_divider (
  input  logic [4:0]  din,
  output logic [23:0] dout
);

  logic        clk_ref;
  logic        fb;
  logic        power_on;
  logic        vctrl_low;
  logic        vctrl_high;
  logic [18:0] logic_out;
  logic [3:0]  p;
  logic [4:0]  ratio = 5'd30;
  int          stored = 30;

  assign {clk_ref, fb, power_on, vctrl_low, vctrl_high} = din;
  assign dout = {logic_out, ratio};
  assign p    = logic_out[3:0];

  lilac_cosim core (
    .din  ({clk_ref, fb, power_on, vctrl_low, vctrl_high}),
    .dout (logic_out)
  );

  // ---------------------------------------------------------------- ratio
  // As in the transistor divider, the P word launched at output edge k sets
  // the cycle that starts at edge k + 2. At each edge the bus still holds the
  // word launched one edge earlier, so one stored word gives that latency.
  always @(posedge fb) begin
    ratio  <= 5'(stored);
    stored = 16 + int'(p);
  end

endmodule
