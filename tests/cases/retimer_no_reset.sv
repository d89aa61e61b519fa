// ----------------------------------------------------------------------------
// retimer_no_reset.sv   Retimer whose direct flop has no reset
// ----------------------------------------------------------------------------

module chan_retimer (
  input  logic       clk16,
  input  logic       rst_n,
  input  logic [1:0] chan,
  output logic       sideband,
  output logic       direct
);

  always_ff @(posedge clk16 or negedge rst_n)
    if (!rst_n)
      sideband <= 1'b0;
    else
      sideband <= chan[1] & chan[0];

  always_ff @(posedge clk16)
    direct <= ~chan[0];

endmodule
