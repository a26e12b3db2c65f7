// ---------------------------------------------------------------------------
// beilna_ctrl_reset_tb.sv  Outputs during and after reset
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module beilna_ctrl_reset_tb;

  localparam real PERIOD_NS      = 16.276;
  localparam real GUARD_NS       = 1.0;
  localparam real SETTLE_NS      = 0.5;
  localparam int  SEED           = 7412;
  localparam int  UNKNOWN_CYCLES = 4;
  localparam int  TOGGLE_CYCLES  = 8;
  localparam int  AFTER_CYCLES   = 12;
  localparam int  SHOWN          = 10;

  localparam int  GUARD_PS       = int'(GUARD_NS * 1000.0);
  localparam int  LAST_PS        = int'((PERIOD_NS - GUARD_NS) * 1000.0);

  logic CLK = 1'b0;
  logic RST_N;
  logic GAIN_HI;
  logic EN;
  logic GAIN_Q;
  logic EN_Q;

  int seed = SEED;
  int checks = 0;
  int unknown_outputs = 0;
  int outputs_not_low_in_reset = 0;

  beilna_ctrl dut (.CLK(CLK), .RST_N(RST_N), .GAIN_HI(GAIN_HI), .EN(EN),
                   .GAIN_Q(GAIN_Q), .EN_Q(EN_Q));

  always #(PERIOD_NS / 2) CLK = ~CLK;

  // =========================================================================
  // Checks
  // =========================================================================

  // While RST_N is low both outputs must read 0 (off and low gain), and
  // after the release neither may be unknown.
  task automatic check_output(input string moment, input string name, input logic value);
    checks++;
    if ($isunknown(value)) begin
      unknown_outputs++;
      if (unknown_outputs <= SHOWN)
        $display("unknown output at %0.3f ns (%s): %s = %b", $realtime, moment, name, value);
    end
    if (RST_N === 1'b0 && value !== 1'b0) begin
      outputs_not_low_in_reset++;
      if (outputs_not_low_in_reset <= SHOWN)
        $display("output not low in reset at %0.3f ns (%s): %s = %b",
                 $realtime, moment, name, value);
    end
  endtask

  task automatic check(input string moment);
    check_output(moment, "GAIN_Q", GAIN_Q);
    check_output(moment, "EN_Q", EN_Q);
  endtask

  initial begin
    @(negedge RST_N);
    #(SETTLE_NS) check("reset asserted");
    forever begin
      @(posedge CLK);
      #(SETTLE_NS) check("after edge");
      #(PERIOD_NS - 2 * SETTLE_NS) check("before edge");
    end
  end

  // =========================================================================
  // Stimulus
  // =========================================================================

  function automatic int between(input int earliest_ps, input int latest_ps);
    return earliest_ps + ($unsigned($random(seed)) % (latest_ps - earliest_ps + 1));
  endfunction

  // toggle GAIN_HI and EN once each, at random phases of the coming cycle
  task automatic toggle_cycle();
    int gain_ps;
    int enable_ps;
    @(posedge CLK);
    gain_ps   = between(GUARD_PS, LAST_PS);
    enable_ps = between(GUARD_PS, LAST_PS);
    fork
      #(gain_ps / 1000.0) GAIN_HI = ~GAIN_HI;
      #(enable_ps / 1000.0) EN = ~EN;
    join
  endtask

  initial begin
    // power-up: every flop and both pins unknown
    #(GUARD_NS) RST_N = 1'b0;
    repeat (UNKNOWN_CYCLES) @(posedge CLK);

    #(GUARD_NS);
    GAIN_HI = 1'b1;
    EN      = 1'b1;
    repeat (TOGGLE_CYCLES) toggle_cycle();

    @(posedge CLK);
    #(between(GUARD_PS, LAST_PS) / 1000.0) RST_N = 1'b1;
    repeat (AFTER_CYCLES) toggle_cycle();

    #(PERIOD_NS);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("outputs_not_low_in_reset = %0d", outputs_not_low_in_reset);
    $finish;
  end

endmodule
