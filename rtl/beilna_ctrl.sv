// ---------------------------------------------------------------------------
// beilna_ctrl.sv  Gain and enable pin synchronisers and register
// ---------------------------------------------------------------------------

module beilna_ctrl (
  input  logic CLK,
  input  logic RST_N,
  input  logic GAIN_HI,
  input  logic EN,
  output logic GAIN_Q,
  output logic EN_Q
);

  logic [1:0] reset_sync;
  logic [1:0] gain_sync;
  logic [1:0] enable_sync;
  logic       reset_n_sync;

  // reset synchroniser, asserted asynchronously and released on CLK
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n_sync = reset_sync[1];

  // pin synchronisers and output register, reset to off and low gain
  always_ff @(posedge CLK or negedge reset_n_sync) begin
    if (!reset_n_sync) begin
      gain_sync   <= 2'b00;
      enable_sync <= 2'b00;
      GAIN_Q      <= 1'b0;
      EN_Q        <= 1'b0;
    end else begin
      gain_sync   <= {gain_sync[0], GAIN_HI};
      enable_sync <= {enable_sync[0], EN};
      GAIN_Q      <= gain_sync[1];
      EN_Q        <= enable_sync[1];
    end
  end

endmodule
