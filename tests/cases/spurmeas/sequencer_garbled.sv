// ----------------------------------------------------------------------------
// sequencer_garbled.sv
// Sequencer header with a parameter left as a name
// ----------------------------------------------------------------------------

module lilac_sequencer #(
  parameter int SEARCH_WINDOW = 128,
  parameter int CHECK_WINDOW  = WINDOW_LONG
) ();
endmodule
