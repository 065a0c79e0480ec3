module sine_ctrl (bias_ready,
    phase,
    ready);
 input bias_ready;
 input phase;
 output ready;

 wire \count[0] ;
 wire tie;

 sg13g2_dfrbpq_1 \count[0]$_DFF_PN0_  (.RESET_B(bias_ready),
    .D(tie),
    .Q(\count[0] ),
    .CLK(phase));
 sg13g2_tiehi \count[0]$_DFF_PN0__1  (.L_HI(tie));
 sg13g2_buf_1 output1 (.A(\count[0] ),
    .X(ready));
endmodule
