// ---------------------------------------------------------------------------
// beilna_ctrl_tb.sv  Random stimulus against a cycle reference model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module beilna_ctrl_tb;

  localparam real PERIOD_NS   = 16.276;
  localparam real GUARD_NS    = 1.0;
  localparam real SETTLE_NS   = 0.5;
  localparam int  CYCLES      = 20000;
  localparam int  SEED        = 7411;
  localparam int  ASSERT_ODDS = 64;
  localparam int  GAIN_ODDS   = 4;
  localparam int  ENABLE_ODDS = 4;
  localparam int  HOLD_CYCLES = 4;
  localparam int  SHOWN       = 10;

  localparam int  GUARD_PS    = int'(GUARD_NS * 1000.0);
  localparam int  LAST_PS     = int'((PERIOD_NS - GUARD_NS) * 1000.0);
  localparam int  MIDDLE_PS   = int'(PERIOD_NS * 500.0);

  logic CLK = 1'b0;
  logic RST_N;
  logic GAIN_HI = 1'b0;
  logic EN = 1'b0;
  logic GAIN_Q;
  logic EN_Q;

  int seed = SEED;
  int checks = 0;
  int failures = 0;
  int resets = 0;

  beilna_ctrl dut (.CLK(CLK), .RST_N(RST_N), .GAIN_HI(GAIN_HI), .EN(EN),
                   .GAIN_Q(GAIN_Q), .EN_Q(EN_Q));

  always #(PERIOD_NS / 2) CLK = ~CLK;

  // =========================================================================
  // Reference model
  // =========================================================================

  // release_edges counts the rising edges with RST_N high since the last
  // assertion. The pin stages sample only once it has reached two.
  int       release_edges = 0;
  bit [2:0] gain_stages   = 3'b000;
  bit [2:0] enable_stages = 3'b000;

  always @(negedge RST_N) begin
    release_edges = 0;
    gain_stages   = 3'b000;
    enable_stages = 3'b000;
  end

  always @(posedge CLK) begin
    if (RST_N !== 1'b1) begin
      release_edges = 0;
      gain_stages   = 3'b000;
      enable_stages = 3'b000;
    end else if (release_edges < 2) begin
      release_edges++;
    end else begin
      gain_stages   = {gain_stages[1:0], GAIN_HI};
      enable_stages = {enable_stages[1:0], EN};
    end
  end

  // =========================================================================
  // Checks
  // =========================================================================

  task automatic compare(input string moment, input string name, input logic dut_value,
                         input bit model_value);
    checks++;
    if (dut_value !== model_value) begin
      failures++;
      if (failures <= SHOWN)
        $display("mismatch at %0.3f ns (%s): %s = %b, model = %b",
                 $realtime, moment, name, dut_value, model_value);
    end
  endtask

  task automatic check(input string moment);
    compare(moment, "GAIN_Q", GAIN_Q, gain_stages[2]);
    compare(moment, "EN_Q", EN_Q, enable_stages[2]);
  endtask

  // after each rising edge and just before the next one
  initial begin
    @(negedge RST_N);
    forever begin
      @(posedge CLK);
      #(SETTLE_NS) check("after edge");
      #(PERIOD_NS - 2 * SETTLE_NS) check("before edge");
    end
  end

  // an assertion must clear both outputs before the next edge
  always @(negedge RST_N) begin
    #(SETTLE_NS) check("reset asserted");
  end

  // =========================================================================
  // Stimulus
  // =========================================================================

  function automatic int pick(input int count);
    return $unsigned($random(seed)) % count;
  endfunction

  // Phases count in ps from the cycle's rising edge. Every change stays
  // GUARD_NS clear of a rising edge, because the RTL has no metastability.
  function automatic int between(input int earliest_ps, input int latest_ps);
    return earliest_ps + pick(latest_ps - earliest_ps + 1);
  endfunction

  task automatic wait_phase(input realtime start, input int phase);
    realtime target = start + phase / 1000.0;
    if (target > $realtime) #(target - $realtime);
  endtask

  int      cycle;
  int      hold_left;
  bit      in_reset;
  int      gain_phase;
  int      enable_phase;
  int      reset_phase;
  bit      gain_event;
  bit      enable_event;
  bit      reset_event;
  realtime start;

  // pin changes due before limit, in order of phase
  task automatic change_pins(input int limit);
    repeat (2) begin
      if (gain_event && gain_phase < limit
          && !(enable_event && enable_phase < gain_phase)) begin
        wait_phase(start, gain_phase);
        GAIN_HI    = ~GAIN_HI;
        gain_event = 1'b0;
      end else if (enable_event && enable_phase < limit) begin
        wait_phase(start, enable_phase);
        EN           = ~EN;
        enable_event = 1'b0;
      end
    end
  endtask

  initial begin
    // power-up reset, released after a few edges
    #(GUARD_NS) RST_N = 1'b0;
    in_reset  = 1'b1;
    hold_left = 3;

    for (cycle = 0; cycle < CYCLES; cycle++) begin
      @(posedge CLK);
      start = $realtime;

      gain_event   = pick(GAIN_ODDS) == 0;
      gain_phase   = between(GUARD_PS, LAST_PS);
      enable_event = pick(ENABLE_ODDS) == 0;
      enable_phase = between(GUARD_PS, LAST_PS);
      reset_event  = 1'b0;

      if (in_reset) begin
        if (hold_left == 0) reset_event = 1'b1;
        else hold_left--;
      end else if (pick(ASSERT_ODDS) == 0) begin
        reset_event = 1'b1;
        hold_left   = pick(HOLD_CYCLES + 1);
      end
      reset_phase = between(GUARD_PS, LAST_PS);

      // a pulse inside one cycle is asserted in the first half
      if (reset_event && !in_reset && hold_left == 0)
        reset_phase = between(GUARD_PS, MIDDLE_PS);

      change_pins(reset_event ? reset_phase : LAST_PS + 1);

      if (reset_event) begin
        wait_phase(start, reset_phase);
        in_reset = ~in_reset;
        RST_N    = ~in_reset;
        if (in_reset) resets++;

        if (in_reset && hold_left == 0) begin
          wait_phase(start, between(reset_phase + GUARD_PS, LAST_PS));
          in_reset = 1'b0;
          RST_N    = 1'b1;
        end
      end

      change_pins(LAST_PS + 1);
    end

    #(PERIOD_NS);
    $display("resets = %0d", resets);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
