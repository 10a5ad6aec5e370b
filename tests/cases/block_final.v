// Final netlist case of the block check, in the form that the flow writes

module case_block (clk,
    data_in,
    data_out);
 input clk;
 input [1:0] data_in;
 output [1:0] data_out;

 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire \launch[0] ;
 wire \launch[1] ;
 wire \mid[0] ;
 wire \mid[1] ;
 wire \padded[0] ;
 wire \padded[1] ;
 wire clknet_0_clk;

 sg13g2_dfrbpq_1 \launch[0]$_DFF_P_  (.RESET_B(net5),
    .D(net1),
    .Q(\launch[0] ),
    .CLK(clknet_0_clk));
 sg13g2_dfrbpq_1 \launch[1]$_DFF_P_  (.RESET_B(net6),
    .D(net2),
    .Q(\launch[1] ),
    .CLK(clknet_0_clk));
 etl_dly2_1 pad0_0 (.A(\launch[0] ),
    .X(\mid[0] ));
 etl_dly2_1 pad1_0 (.A(\mid[0] ),
    .X(\padded[0] ));
 etl_dly2_1 pad0_1 (.A(\launch[1] ),
    .X(\mid[1] ));
 etl_dly2_1 pad1_1 (.A(\mid[1] ),
    .X(\padded[1] ));
 sg13g2_dfrbpq_1 \data_out[0]$_DFF_P_  (.RESET_B(net5),
    .D(\padded[0] ),
    .Q(net3),
    .CLK(clknet_0_clk));
 sg13g2_dfrbpq_1 \data_out[1]$_DFF_P_  (.RESET_B(net6),
    .D(\padded[1] ),
    .Q(net4),
    .CLK(clknet_0_clk));
 sg13g2_tiehi \launch[0]$_DFF_P__5  (.L_HI(net5));
 sg13g2_tiehi \launch[1]$_DFF_P__6  (.L_HI(net6));
 sg13g2_buf_1 input1 (.A(data_in[0]),
    .X(net1));
 sg13g2_buf_1 input2 (.A(data_in[1]),
    .X(net2));
 sg13g2_buf_1 output3 (.A(net3),
    .X(data_out[0]));
 sg13g2_buf_1 output4 (.A(net4),
    .X(data_out[1]));
 sg13g2_buf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
endmodule
