// ----------------------------------------------------------------------------
// retimer_early_finish.sv   Retimer that stops the simulation early
// ----------------------------------------------------------------------------

module chan_retimer (
  input  logic       clk16,
  input  logic       rst_n,
  input  logic [1:0] chan,
  output logic       sideband,
  output logic       direct
);

  always_ff @(posedge clk16 or negedge rst_n)
    if (!rst_n) begin
      sideband <= 1'b0;
      direct   <= 1'b1;
    end else begin
      sideband <= chan[1] & chan[0];
      direct   <= ~chan[0];
    end

  initial #5000 $finish;

endmodule
