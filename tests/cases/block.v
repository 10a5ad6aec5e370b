// Block check case

module case_block (
  input  wire       clk,
  input  wire [1:0] data_in,
  output reg  [1:0] data_out
);

  // launch register
  reg [1:0] launch;

  always @(posedge clk)
    launch <= data_in;

  /* etl_dly2_1 lane, two pads in series on each bit */
  wire [1:0] mid;
  wire [1:0] padded;

  etl_dly2_1 pad0_0 (.A(launch[0]), .X(mid[0]));
  etl_dly2_1 pad1_0 (.A(mid[0]), .X(padded[0]));
  etl_dly2_1 pad0_1 (.A(launch[1]), .X(mid[1]));
  etl_dly2_1
    pad1_1 (.A(mid[1]), .X(padded[1]));

  always @(posedge clk)
    data_out <= padded;

endmodule
