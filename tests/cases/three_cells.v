// ---------------------------------------------------------------------------
// three_cells.v  Three-cell routed netlist for the SPICE converter test
// ---------------------------------------------------------------------------
module beilna_ctrl (CLK,
    EN,
    EN_Q,
    GAIN_HI,
    GAIN_Q,
    RST_N);
 input CLK;
 input EN;
 output EN_Q;
 input GAIN_HI;
 output GAIN_Q;
 input RST_N;

 wire \sync[0] ;

 sg13g2_dfrbpq_1 \sync[0]$_DFF_PN0_  (.RESET_B(RST_N),
    .D(GAIN_HI),
    .Q(\sync[0] ),
    .CLK(CLK));
 sg13g2_buf_1 output1 (.A(\sync[0] ),
    .X(GAIN_Q));
 sg13g2_buf_1 output2 (.A(EN),
    .X(EN_Q));
endmodule
