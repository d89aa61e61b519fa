// ----------------------------------------------------------------------------
// model_tb.sv   Model run for the comparison and the trim search
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module model_tb #(
  parameter PARAMS = "",
  parameter VIEW   = "pins"
);

  logic       rst_n;
  logic       chan1;
  logic       chan0;
  logic [2:0] trim;
  logic       clk16;
  logic       sideband;
  logic       direct;
  real        lo_i;
  real        lo_q;

  orphase_model #(.PARAMS(PARAMS), .VIEW(VIEW)) model (
    .rst_n, .chan1, .chan0, .trim, .clk16, .sideband, .direct, .lo_i, .lo_q
  );

  // ==========================================================================
  // Channel 1, then channel 3 from the first clk16 edge after 29 ns
  // ==========================================================================
  // Windows of 4.006 ns open at 26.0 ns (channel 1) and 36.0 ns (channel 3),
  // as in the transistor run. +trim=N sets the code, +out=FILE the waveform.
  string out_path;
  int    code;
  int    waveform;

  initial begin
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_tb: no +out=FILE");
    if (!$value$plusargs("trim=%d", code)) $fatal(1, "model_tb: no +trim=CODE");
    trim  = code[2:0];
    rst_n = 1'b0;
    chan1 = 1'b0;
    chan0 = 1'b1;
    waveform = $fopen(out_path, "w");
    if (waveform == 0) $fatal(1, "model_tb: cannot write %s", out_path);
    $fwrite(waveform, "time lo_i lo_q\n");

    #1500;
    rst_n = 1'b1;

    #27500;
    @(posedge clk16);
    #400;
    chan1 = 1'b1;

    #(40200 - $realtime);
    $fclose(waveform);
    $finish;
  end

  always @(lo_i)
    if ($realtime >= 20000.0)
      $fwrite(waveform, "%.9e %.9e %.9e\n", $realtime * 1e-12, lo_i, lo_q);

endmodule
