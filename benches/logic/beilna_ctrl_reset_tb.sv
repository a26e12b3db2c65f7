// ---------------------------------------------------------------------------
// beilna_ctrl_reset_tb.sv  Unknown outputs during and after reset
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
  logic GAIN_Q;

  int seed = SEED;
  int checks = 0;
  int unknown_outputs = 0;

  beilna_ctrl dut (.CLK(CLK), .RST_N(RST_N), .GAIN_HI(GAIN_HI), .GAIN_Q(GAIN_Q));

  always #(PERIOD_NS / 2) CLK = ~CLK;

  // =========================================================================
  // Checks
  // =========================================================================

  task automatic check(input string moment);
    checks++;
    if ($isunknown(GAIN_Q)) begin
      unknown_outputs++;
      if (unknown_outputs <= SHOWN)
        $display("unknown output at %0.3f ns (%s): GAIN_Q = %b", $realtime, moment, GAIN_Q);
    end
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

  // toggle GAIN_HI once at a random phase of the coming cycle
  task automatic toggle_cycle();
    @(posedge CLK);
    #(between(GUARD_PS, LAST_PS) / 1000.0) GAIN_HI = ~GAIN_HI;
  endtask

  initial begin
    // power-up: every flop and GAIN_HI unknown
    #(GUARD_NS) RST_N = 1'b0;
    repeat (UNKNOWN_CYCLES) @(posedge CLK);

    #(GUARD_NS) GAIN_HI = 1'b1;
    repeat (TOGGLE_CYCLES) toggle_cycle();

    @(posedge CLK);
    #(between(GUARD_PS, LAST_PS) / 1000.0) RST_N = 1'b1;
    repeat (AFTER_CYCLES) toggle_cycle();

    #(PERIOD_NS);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
