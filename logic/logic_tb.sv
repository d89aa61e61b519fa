// ----------------------------------------------------------------------------
// logic_tb.sv   Self-checking channel select bench around the model
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module logic_tb;

  // --------------------------------------------------------------------------
  // Timing
  // --------------------------------------------------------------------------

  localparam real PERIOD_PS  = 2003.205;

  // The user's select flops launch chan1 and chan0 450 ps after the rising
  // clk16 edge, the clock-to-output of sg13g2_dfrbp_1 in the slow Liberty
  // under a moderate load.
  localparam real LAUNCH_PS  = 450.0;

  // Reset edges fall 700 ps after a rising edge, away from both clk16 edges
  localparam real RESET_PS   = 700.0;

  localparam real SETTLE_PS  = 6000.0;
  localparam real REPEAT_PS  = 4006.41;
  localparam real SAMPLE_PS  = 1.0;
  localparam int  DWELL      = 10;
  localparam int  MAX_CYCLES = 260;

  localparam real TOLERANCE  = 1.0e-3;
  localparam real PHASE_LOW  = 45.0;
  localparam real PHASE_HIGH = 135.0;
  localparam int  MIN_CYCLES = 10;

  // --------------------------------------------------------------------------
  // Model
  // --------------------------------------------------------------------------

  logic       rst_n;
  logic       chan1;
  logic       chan0;
  logic [2:0] trim = 3'd4;
  logic       clk16;
  logic       sideband;
  logic       direct;
  real        lo_i;
  real        lo_q;

  orphase_model #(.PARAMS("")) model (
    .rst_n(rst_n), .chan1(chan1), .chan0(chan0), .trim(trim),
    .clk16(clk16), .sideband(sideband), .direct(direct),
    .lo_i(lo_i), .lo_q(lo_q)
  );

  // --------------------------------------------------------------------------
  // Bookkeeping
  // --------------------------------------------------------------------------

  int checks   = 0;
  int failures = 0;
  int windows_started = 0;
  int windows_done    = 0;

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime / 1000.0, what);
    end
  endtask

  function automatic int channel_of(input logic [1:0] code);
    case (code)
      2'b01:   return 1;
      2'b11:   return 3;
      default: return 2;
    endcase
  endfunction

  function automatic real frequency_of(input int channel);
    case (channel)
      1:       return 3494.4e6;
      3:       return 4492.8e6;
      default: return 3993.6e6;
    endcase
  endfunction

  // --------------------------------------------------------------------------
  // Controls at the clock edges
  // --------------------------------------------------------------------------
  // The expected controls come from the select seen at the edge, and the
  // outputs are read one picosecond later.

  realtime last_rise   = -1.0;
  realtime first_rise  = -1.0;
  int      rises       = 0;
  realtime reset_fall  = -1.0;
  realtime sideband_changed = -1.0;
  realtime direct_changed   = -1.0;
  logic    expected_sideband = 1'b0;
  logic    expected_direct   = 1'b1;

  always @(negedge rst_n) begin
    reset_fall        = $realtime;
    expected_sideband = 1'b0;
    expected_direct   = 1'b1;
  end

  always @(sideband) begin
    sideband_changed = $realtime;
    if ($realtime > 0.0)
      check($realtime == last_rise || $realtime == reset_fall,
            $sformatf("sideband moved to %b between clk16 edges", sideband));
  end

  always @(direct) begin
    direct_changed = $realtime;
    if ($realtime > 0.0)
      check($realtime == last_rise || $realtime == reset_fall,
            $sformatf("direct moved to %b between clk16 edges", direct));
  end

  always @(posedge clk16) begin : edge_check
    logic [1:0] code;
    logic       sideband_next;
    logic       direct_next;
    realtime    rise;

    rise = $realtime;
    last_rise = rise;
    if (rises == 0)
      first_rise = rise;
    rises++;

    code = {chan1, chan0};
    if (rst_n !== 1'b1) begin
      sideband_next = 1'b0;
      direct_next   = 1'b1;
    end else begin
      sideband_next = code[1] & code[0];
      direct_next   = ~code[0];
    end

    #(SAMPLE_PS);
    if (rst_n === 1'b1 || rst_n === 1'b0) begin
      check(sideband === sideband_next && direct === direct_next,
            $sformatf("select %b%b with reset %b gave sideband %b direct %b, expected %b %b",
                      code[1], code[0], rst_n, sideband, direct, sideband_next, direct_next));
      if (sideband_next !== expected_sideband && direct_next !== expected_direct)
        check(sideband_changed == rise && direct_changed == rise,
              "sideband and direct did not change on the same edge");
      expected_sideband = sideband_next;
      expected_direct   = direct_next;
    end
  end

  // --------------------------------------------------------------------------
  // Zero crossings of the outputs
  // --------------------------------------------------------------------------

  realtime i_rises[$];
  realtime q_rises[$];
  real     i_last = 0.0;
  real     q_last = 0.0;
  realtime i_last_time = 0.0;
  realtime q_last_time = 0.0;

  always @(lo_i) begin
    if (i_last < 0.0 && lo_i >= 0.0)
      i_rises.push_back(i_last_time + ($realtime - i_last_time) * (-i_last) / (lo_i - i_last));
    i_last      = lo_i;
    i_last_time = $realtime;
  end

  always @(lo_q) begin
    if (q_last < 0.0 && lo_q >= 0.0)
      q_rises.push_back(q_last_time + ($realtime - q_last_time) * (-q_last) / (lo_q - q_last));
    q_last      = lo_q;
    q_last_time = $realtime;
  end

  // --------------------------------------------------------------------------
  // Frequency and phase after a hop
  // --------------------------------------------------------------------------
  // Every tone of the IP and the model's 15.65 ps sample grid repeat every
  // 4.006 ns, so the period is taken between rising crossings of lo_i one
  // repeat apart, where spurs and the sample grid move both ends alike. The
  // window holds two repeats, each checked on its own.

  task automatic measure(input int channel, input realtime select_edge, input string hop);
    realtime start;
    realtime target;
    real     period, frequency, error, delay, phase;
    int      first, last, cycles, q;

    windows_started++;
    start = select_edge + SETTLE_PS;
    #(start + 2.0 * REPEAT_PS + PERIOD_PS - $realtime);

    for (int half = 0; half < 2; half++) begin
      first = 0;
      while (first < i_rises.size() && i_rises[first] < start + half * REPEAT_PS)
        first++;
      last = first + 1;
      if (first < i_rises.size()) begin
        target = i_rises[first] + REPEAT_PS;
        while (last + 1 < i_rises.size()
               && (i_rises[last + 1] - target) ** 2 < (i_rises[last] - target) ** 2)
          last++;
      end
      cycles = last < i_rises.size() ? last - first : 0;
      check(cycles >= MIN_CYCLES,
            $sformatf("%s: %0d cycles of lo_i in repeat %0d of the window", hop, cycles, half + 1));
      if (cycles >= MIN_CYCLES) begin
        period    = (i_rises[last] - i_rises[first]) / cycles;
        frequency = 1.0e12 / period;
        error     = frequency / frequency_of(channel) - 1.0;
        check(error <= TOLERANCE && error >= -TOLERANCE,
              $sformatf("%s: lo_i at %0.2f MHz in repeat %0d against %0.2f MHz for channel %0d",
                        hop, frequency / 1.0e6, half + 1, frequency_of(channel) / 1.0e6, channel));

        // Q lag
        delay = 0.0;
        q = 0;
        for (int k = first; k < last; k++) begin
          while (q < q_rises.size() && q_rises[q] <= i_rises[k])
            q++;
          if (q < q_rises.size())
            delay += q_rises[q] - i_rises[k];
          else
            delay += 2.0 * period;
        end
        phase = 360.0 * delay / cycles / period;
        check(phase >= PHASE_LOW && phase <= PHASE_HIGH,
              $sformatf("%s: lo_q lags lo_i by %0.1f degrees in repeat %0d", hop, phase, half + 1));
        $display("%s, repeat %0d: %0.3f MHz over %0d cycles, lo_q lags lo_i by %0.2f degrees",
                 hop, half + 1, frequency / 1.0e6, cycles, phase);
      end
    end

    windows_done++;
  endtask

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  // The select walks every ordered pair of the four codes once, so every hop
  // between channels 1, 2 and 3 and both channel 2 codes are taken.

  logic [1:0] walk [13] = '{2'b00, 2'b01, 2'b00, 2'b10, 2'b00, 2'b11, 2'b01,
                            2'b10, 2'b01, 2'b11, 2'b10, 2'b11, 2'b00};
  int         channel_now = 2;

  task automatic take(input logic [1:0] code);
    string hop;

    @(posedge clk16);
    #(LAUNCH_PS);
    {chan1, chan0} = code;
    @(posedge clk16);
    hop = $sformatf("hop %0d to %0d (select %b%b)", channel_now, channel_of(code), code[1], code[0]);
    channel_now = channel_of(code);
    fork
      measure(channel_of(code), $realtime, hop);
    join_none
    repeat (DWELL - 2) @(posedge clk16);
  endtask

  initial begin
    rst_n = 1'bx;
    {chan1, chan0} = 2'b00;

    // power-up reset
    #100.0;
    rst_n = 1'b0;
    #100.0;
    check(sideband === 1'b0 && direct === 1'b1,
          $sformatf("reset at start gave sideband %b direct %b", sideband, direct));

    // The channel 2 window in the first reset opens 20 ns after the clock
    // starts, leaving the model its power-up, which no hop limit covers.
    repeat (DWELL) @(posedge clk16);
    fork
      measure(2, $realtime, "channel 2 in reset at start");
    join_none
    repeat (DWELL) @(posedge clk16);
    #(RESET_PS);
    rst_n = 1'b1;

    // every ordered pair of codes
    for (int step = 1; step < 10; step++)
      take(walk[step]);

    // reset in mid-run on channel 3, the select held at 11
    @(posedge clk16);
    #(RESET_PS);
    rst_n = 1'b0;
    #100.0;
    check(sideband === 1'b0 && direct === 1'b1,
          $sformatf("reset in mid-run gave sideband %b direct %b", sideband, direct));
    fork
      measure(2, $realtime - 100.0, "hop 3 to 2 by reset");
    join_none
    repeat (DWELL) @(posedge clk16);
    #(RESET_PS);
    rst_n = 1'b1;
    @(posedge clk16);
    fork
      measure(3, $realtime, "hop 2 to 3 after reset");
    join_none
    channel_now = 3;
    repeat (DWELL - 1) @(posedge clk16);

    for (int step = 10; step < 13; step++)
      take(walk[step]);

    // end of run
    repeat (2) @(posedge clk16);
    check(windows_done == windows_started && windows_done == 15,
          $sformatf("%0d of %0d hop windows measured", windows_done, windows_started));
    check(rises > 100 && (last_rise - first_rise) / (rises - 1) > PERIOD_PS * (1.0 - 1.0e-4)
                      && (last_rise - first_rise) / (rises - 1) < PERIOD_PS * (1.0 + 1.0e-4),
          $sformatf("clk16 period %0.3f ps over %0d edges", (last_rise - first_rise) / (rises - 1), rises));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Time-out
  initial begin
    #(MAX_CYCLES * PERIOD_PS);
    check(1'b0, $sformatf("run not finished after %0d clk16 cycles", MAX_CYCLES));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
