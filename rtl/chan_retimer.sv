// ----------------------------------------------------------------------------
// chan_retimer.sv   Channel select decode and retiming on clk16
// ----------------------------------------------------------------------------

module chan_retimer (
  input  logic       clk16,
  input  logic       rst_n,
  input  logic [1:0] chan,
  output logic       sideband,
  output logic       direct
);

  // decode: 01 channel 1, 11 channel 3, 10 and 00 channel 2
  logic sideband_next;
  logic direct_next;

  assign direct_next   = ~chan[0];
  assign sideband_next = chan[1] & chan[0];

  // both controls change on one rising edge; reset selects channel 2
  always_ff @(posedge clk16 or negedge rst_n) begin
    if (!rst_n) begin
      sideband <= 1'b0;
      direct   <= 1'b1;
    end else begin
      sideband <= sideband_next;
      direct   <= direct_next;
    end
  end

endmodule
