// =============================================================================
// mmd_behavioural.sv             divide-by-(16+P) counter for bring-up
// =============================================================================
`timescale 1ns/1ps
module mmd_behavioural(input logic [4:0] din, output logic [0:0] dout);
  logic       clk;
  logic [3:0] p;
  int         count = 0;
  int         ratio = 30;

  assign clk = din[4];
  assign p   = din[3:0];

  // Ratio is taken at the output's rising edge, as the 2/3 chain reloads there
  always @(posedge clk) begin
    count = count + 1;
    if (count >= ratio) begin
      count = 0;
      ratio = 16 + int'(p);
    end
    dout[0] <= (count < ratio / 2);
  end
endmodule
