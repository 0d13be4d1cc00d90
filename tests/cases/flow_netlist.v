module seq (clk,
    rst_n,
    d,
    q_flop,
    q_buffered,
    q_assigned,
    q_gate,
    q_two_buffers,
    q_inverted);
 input clk;
 input rst_n;
 input d;
 output q_flop;
 output q_buffered;
 output q_assigned;
 output q_gate;
 output q_two_buffers;
 output q_inverted;

 wire net1;
 wire net2;
 wire net3;
 wire \state[0] ;

 // flop straight to the port
 dff \q_flop$_DFF_PN0_  (.RESET_B(rst_n),
    .D(d),
    .Q(q_flop),
    .CLK(clk));
 // flop through one port buffer
 dff \state[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(d),
    .Q(\state[0] ),
    .CLK(clk));
 buf output1 (.A(\state[0] ),
    .X(q_buffered));
 assign q_assigned = \state[0] ;
 // gate between the flops and the port
 nand2 _10_ (.A(q_flop),
    .B(\state[0] ),
    .Y(net1));
 buf output2 (.A(net1),
    .X(q_gate));
 // two buffers
 buf hold1 (.A(\state[0] ),
    .X(net2));
 buf output3 (.A(net2),
    .X(q_two_buffers));
 // inverter after a flop
 inv _11_ (.A(\state[0] ),
    .Y(net3));
 buf output4 (.A(net3),
    .X(q_inverted));
endmodule
