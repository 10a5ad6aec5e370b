module etlay_block (clk,
    rst_n,
    data_in,
    sum);
 input clk;
 input rst_n;
 input [7:0] data_in;
 output [1:0] sum;

 wire _000_;
 wire _001_;
 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire \dly2_mid[0] ;
 wire \dly2_out[0] ;

 etl_dly2_1 dly2_pad0_0 (.A(net1),
    .X(\dly2_mid[0] ));
 etl_dly2_1 dly2_pad1_0 (.A(\dly2_mid[0] ),
    .X(\dly2_out[0] ));
 sg13g2_dfrbpq_1 \sum[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(net2),
    .Q(sum[0]),
    .CLK(clk));
 sg13g2_dfrbpq_1 \sum[1]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(net4),
    .Q(sum[1]),
    .CLK(clk));
 etl_hold_1 hold1 (.A(_000_),
    .X(net2));
 etl_hold_1 hold2 (.A(_001_),
    .X(net3));
 etl_hold_1 hold3 (.A(net3),
    .X(net4));
 sg13g2_xor2_1 _002_ (.A(sum[0]),
    .B(\dly2_out[0] ),
    .X(_000_));
 sg13g2_xor2_1 _003_ (.A(sum[1]),
    .B(data_in[1]),
    .X(_001_));
 sg13g2_buf_1 input1 (.A(data_in[0]),
    .X(net1));
endmodule
