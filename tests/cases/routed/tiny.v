// A hand-written routed netlist for the converter test, in the form that OpenROAD writes
module tiny (CLK,
    Q,
    D);
 input CLK;
 output Q;
 input [1:0] D;

 wire net1;
 wire \stored[0] ;
 wire clknet_0_CLK;
 wire high;
 wire _00_;

 sg13g2_buf_1 input1 (.A(D[0]),
    .X(net1));
 sg13g2_buf_4 clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK));
 sg13g2_inv_1 clkload0 (.A(clknet_0_CLK));
 sg13g2_tiehi tie (.L_HI(high));
 sg13g2_dllrq_1 latch (.D(net1),
    .GATE_N(clknet_0_CLK),
    .RESET_B(high),
    .Q(\stored[0] ));
 sg13g2_and2_1 _01_ (.A(\stored[0] ),
    .B(D[1]),
    .X(_00_));
 sg13g2_buf_1 output2 (.A(_00_),
    .X(Q));
 sg13g2_fill_1 FILLER_0_0 ();
 sg13g2_fill_2 FILLER_0_1 ();
 sg13g2_decap_4 FILLER_0_3 ();
endmodule
