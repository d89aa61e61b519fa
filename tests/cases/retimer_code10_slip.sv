// ----------------------------------------------------------------------------
// retimer_code10_slip.sv   Retimer that decodes select 10 as channel 1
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
      direct   <= ~chan[1] & ~chan[0];
    end

endmodule
