module lilac_sequencer #(
  parameter int BIAS_CYCLES    = 200,
  parameter int SEARCH_WINDOW  = 128,
  parameter int CHECK_WINDOW   = 1024,
  parameter int BAND_RANGE_PPM = 10000
) (
  input logic clk
);
endmodule
