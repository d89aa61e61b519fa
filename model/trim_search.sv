// ----------------------------------------------------------------------------
// trim_search.sv   Trim code search on the model
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module trim_search #(
  parameter PARAMS = ""
);

  localparam real PI      = 3.14159265358979324;
  localparam real F0      = 7987.2e6;
  localparam real F_CH1   = F0 / 2.0 - F0 / 16.0;
  localparam real F_CH3   = F0 / 2.0 + F0 / 16.0;
  localparam real TS      = 1.0 / (8.0 * F0);
  localparam int  WINDOW  = 256;                  // 4.006 ns, whole periods of every tone
  localparam real SETTLE  = 6000.0;               // ps after a select or code change

  logic       rst_n;
  logic       chan1;
  logic       chan0;
  logic [2:0] trim;
  logic       clk16;
  logic       sideband;
  logic       direct;
  real        lo_i;
  real        lo_q;

  orphase_model #(.PARAMS(PARAMS), .VIEW("pins")) model (
    .rst_n, .chan1, .chan0, .trim, .clk16, .sideband, .direct, .lo_i, .lo_q
  );

  // ==========================================================================
  // Carrier amplitude of both outputs over one window
  // ==========================================================================
  // One DFT bin at the carrier, sampled half a step after each model sample
  // at the sample's own time.
  task automatic carrier(input real frequency, output real amplitude_i, output real amplitude_q);
    real sum_i [2];
    real sum_q [2];
    real moment;
    sum_i = '{0.0, 0.0};
    sum_q = '{0.0, 0.0};
    #(TS * 0.5e12);
    for (int n = 0; n < WINDOW; n++) begin
      #(TS * 1e12);
      moment = model.sample * TS;
      sum_i[0] += lo_i * $cos(2.0 * PI * frequency * moment);
      sum_i[1] += lo_i * $sin(2.0 * PI * frequency * moment);
      sum_q[0] += lo_q * $cos(2.0 * PI * frequency * moment);
      sum_q[1] += lo_q * $sin(2.0 * PI * frequency * moment);
    end
    amplitude_i = 2.0 * $sqrt(sum_i[0] ** 2 + sum_i[1] ** 2) / WINDOW;
    amplitude_q = 2.0 * $sqrt(sum_q[0] ** 2 + sum_q[1] ** 2) / WINDOW;
  endtask

  function automatic real db(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  // ==========================================================================
  // Search
  // ==========================================================================
  // Each code is set with channel 1 selected, then channel 3; the balance is
  // the worse of the two outputs, and the least balance wins (the lower code
  // on a tie).
  real ch1_i [8];
  real ch1_q [8];
  real ch3_i [8];
  real ch3_q [8];
  real balance [8];
  int  best;

  initial begin
    rst_n = 1'b0;
    chan1 = 1'b0;
    chan0 = 1'b1;
    trim  = 3'd0;
    #1500;
    rst_n = 1'b1;

    for (int code = 0; code < 8; code++) begin
      @(posedge clk16);
      #400;
      trim  = code[2:0];
      chan1 = 1'b0;
      #(SETTLE);
      carrier(F_CH1, ch1_i[code], ch1_q[code]);

      @(posedge clk16);
      #400;
      chan1 = 1'b1;
      #(SETTLE);
      carrier(F_CH3, ch3_i[code], ch3_q[code]);

      balance[code] = $abs(db(ch1_i[code] / ch3_i[code]));
      if ($abs(db(ch1_q[code] / ch3_q[code])) > balance[code])
        balance[code] = $abs(db(ch1_q[code] / ch3_q[code]));
      $display("code %0d  ch1 %7.1f %7.1f  ch3 %7.1f %7.1f mVppd  balance %6.3f dB", code,
               2000.0 * ch1_i[code], 2000.0 * ch1_q[code], 2000.0 * ch3_i[code],
               2000.0 * ch3_q[code], balance[code]);
    end

    best = 0;
    for (int code = 1; code < 8; code++)
      if (balance[code] < balance[best]) best = code;

    $display("search_code = %0d", best);
    $display("search_balance_db = %.4f", balance[best]);
    $display("code0_ch1_mvppd = %.2f", 1000.0 * (ch1_i[0] + ch1_q[0]));
    $display("code0_ch3_mvppd = %.2f", 1000.0 * (ch3_i[0] + ch3_q[0]));
    $display("code7_ch1_mvppd = %.2f", 1000.0 * (ch1_i[7] + ch1_q[7]));
    $display("code7_ch3_mvppd = %.2f", 1000.0 * (ch3_i[7] + ch3_q[7]));
    $finish;
  end

endmodule
