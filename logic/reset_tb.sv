// ----------------------------------------------------------------------------
// reset_tb.sv   Unknown retimer outputs after reset, RTL and gates
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module reset_tb;

  localparam real PERIOD_PS = 2003.205;
  localparam real LAUNCH_PS = 450.0;
  localparam real RESET_PS  = 700.0;
  localparam real SAMPLE_PS = 1.0;

  logic       clk16 = 1'b0;
  logic       rst_n = 1'bx;
  logic [1:0] chan  = 2'bxx;
  wire        rtl_sideband, rtl_direct;
  wire        gate_sideband, gate_direct;

  // The gate netlist's module is renamed by logic/run.sh so that both views
  // can sit in one simulation.
  chan_retimer rtl (
    .clk16(clk16), .rst_n(rst_n), .chan(chan),
    .sideband(rtl_sideband), .direct(rtl_direct)
  );

  chan_retimer_gates gates (
    .clk16(clk16), .rst_n(rst_n), .chan(chan),
    .sideband(gate_sideband), .direct(gate_direct)
  );

  always #(PERIOD_PS / 2.0) clk16 = ~clk16;

  // --------------------------------------------------------------------------
  // Sampling
  // --------------------------------------------------------------------------

  int unknown_outputs = 0;
  int samples         = 0;

  task automatic sample(input string when);
    logic [3:0] bits;
    string      names [4] = '{"gate direct", "gate sideband", "RTL direct", "RTL sideband"};

    bits = {rtl_sideband, rtl_direct, gate_sideband, gate_direct};
    samples++;
    for (int i = 0; i < 4; i++)
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1) begin
        unknown_outputs++;
        $display("unknown %s (%b) %s, at %0.3f ns", names[i], bits[i], when, $realtime / 1000.0);
      end
  endtask

  task automatic cycles_in_reset(input string when);
    repeat (3) begin
      @(posedge clk16);
      #(SAMPLE_PS);
      sample($sformatf("after an edge in reset, %s", when));
      #(PERIOD_PS / 2.0);
      sample($sformatf("between edges in reset, %s", when));
    end
  endtask

  // --------------------------------------------------------------------------
  // Reset with the select unknown, then known
  // --------------------------------------------------------------------------

  task automatic reset_sequence(input string when);
    @(posedge clk16);
    #(LAUNCH_PS);
    chan = 2'bxx;
    #(RESET_PS - LAUNCH_PS);
    rst_n = 1'b0;
    #100.0;
    sample($sformatf("on reset %s with the select unknown", when));
    cycles_in_reset($sformatf("%s, select unknown", when));

    for (int code = 0; code < 4; code++) begin
      @(posedge clk16);
      #(LAUNCH_PS);
      chan = code[1:0];
      @(posedge clk16);
      #(SAMPLE_PS);
      sample($sformatf("in reset %s with select %b", when, code[1:0]));
    end

    @(posedge clk16);
    #(RESET_PS);
    rst_n = 1'b1;
    #100.0;
    sample($sformatf("on release %s", when));

    for (int code = 3; code >= 0; code--) begin
      @(posedge clk16);
      #(LAUNCH_PS);
      chan = code[1:0];
      @(posedge clk16);
      #(SAMPLE_PS);
      sample($sformatf("after release %s with select %b", when, code[1:0]));
      #(PERIOD_PS / 2.0);
      sample($sformatf("between edges after release %s with select %b", when, code[1:0]));
    end
  endtask

  initial begin
    reset_sequence("at start");
    reset_sequence("in mid-run");
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
