// Etlay test block

module etlay_block (
  input  wire       clk,
  input  wire       rst_n,
  input  wire [7:0] data_in,
  input  wire       test_mode,
  input  wire       test_data,
  output reg  [7:0] sum
);

  // launch register
  reg [7:0] launch;

  always @(posedge clk)
    launch <= data_in;

  // etl_dly2_1 lane, two pads in series on each bit
  wire [7:0] dly2_mid;
  wire [7:0] dly2_out;
  reg  [7:0] dly2_q;

  etl_dly2_1 dly2_pad0_0 (.A(launch[0]), .X(dly2_mid[0]));
  etl_dly2_1 dly2_pad1_0 (.A(dly2_mid[0]), .X(dly2_out[0]));
  etl_dly2_1 dly2_pad0_1 (.A(launch[1]), .X(dly2_mid[1]));
  etl_dly2_1 dly2_pad1_1 (.A(dly2_mid[1]), .X(dly2_out[1]));
  etl_dly2_1 dly2_pad0_2 (.A(launch[2]), .X(dly2_mid[2]));
  etl_dly2_1 dly2_pad1_2 (.A(dly2_mid[2]), .X(dly2_out[2]));
  etl_dly2_1 dly2_pad0_3 (.A(launch[3]), .X(dly2_mid[3]));
  etl_dly2_1 dly2_pad1_3 (.A(dly2_mid[3]), .X(dly2_out[3]));
  etl_dly2_1 dly2_pad0_4 (.A(launch[4]), .X(dly2_mid[4]));
  etl_dly2_1 dly2_pad1_4 (.A(dly2_mid[4]), .X(dly2_out[4]));
  etl_dly2_1 dly2_pad0_5 (.A(launch[5]), .X(dly2_mid[5]));
  etl_dly2_1 dly2_pad1_5 (.A(dly2_mid[5]), .X(dly2_out[5]));
  etl_dly2_1 dly2_pad0_6 (.A(launch[6]), .X(dly2_mid[6]));
  etl_dly2_1 dly2_pad1_6 (.A(dly2_mid[6]), .X(dly2_out[6]));
  etl_dly2_1 dly2_pad0_7 (.A(launch[7]), .X(dly2_mid[7]));
  etl_dly2_1 dly2_pad1_7 (.A(dly2_mid[7]), .X(dly2_out[7]));

  always @(posedge clk)
    dly2_q <= dly2_out;

  // etl_hold_1 lane, one pad on each bit
  wire [7:0] hold_out;
  reg  [7:0] hold_q;

  etl_hold_1 hold_pad_0 (.A(launch[0]), .X(hold_out[0]));
  etl_hold_1 hold_pad_1 (.A(launch[1]), .X(hold_out[1]));
  etl_hold_1 hold_pad_2 (.A(launch[2]), .X(hold_out[2]));
  etl_hold_1 hold_pad_3 (.A(launch[3]), .X(hold_out[3]));
  etl_hold_1 hold_pad_4 (.A(launch[4]), .X(hold_out[4]));
  etl_hold_1 hold_pad_5 (.A(launch[5]), .X(hold_out[5]));
  etl_hold_1 hold_pad_6 (.A(launch[6]), .X(hold_out[6]));
  etl_hold_1 hold_pad_7 (.A(launch[7]), .X(hold_out[7]));

  always @(posedge clk)
    hold_q <= hold_out;

  // etl_dlyt2_1 lane, one pad on each bit, with T and D from ports and D driven through one
  // sg13g2_buf_4 for every four pads
  wire [1:0] dlyt2_d;
  wire [7:0] dlyt2_out;
  reg  [7:0] dlyt2_q;

  sg13g2_buf_4 dlyt2_d_drive_0 (.A(test_data), .X(dlyt2_d[0]));
  sg13g2_buf_4 dlyt2_d_drive_1 (.A(test_data), .X(dlyt2_d[1]));

  etl_dlyt2_1 dlyt2_pad_0 (.A(launch[0]), .T(test_mode), .D(dlyt2_d[0]), .X(dlyt2_out[0]));
  etl_dlyt2_1 dlyt2_pad_1 (.A(launch[1]), .T(test_mode), .D(dlyt2_d[0]), .X(dlyt2_out[1]));
  etl_dlyt2_1 dlyt2_pad_2 (.A(launch[2]), .T(test_mode), .D(dlyt2_d[0]), .X(dlyt2_out[2]));
  etl_dlyt2_1 dlyt2_pad_3 (.A(launch[3]), .T(test_mode), .D(dlyt2_d[0]), .X(dlyt2_out[3]));
  etl_dlyt2_1 dlyt2_pad_4 (.A(launch[4]), .T(test_mode), .D(dlyt2_d[1]), .X(dlyt2_out[4]));
  etl_dlyt2_1 dlyt2_pad_5 (.A(launch[5]), .T(test_mode), .D(dlyt2_d[1]), .X(dlyt2_out[5]));
  etl_dlyt2_1 dlyt2_pad_6 (.A(launch[6]), .T(test_mode), .D(dlyt2_d[1]), .X(dlyt2_out[6]));
  etl_dlyt2_1 dlyt2_pad_7 (.A(launch[7]), .T(test_mode), .D(dlyt2_d[1]), .X(dlyt2_out[7]));

  always @(posedge clk)
    dlyt2_q <= dlyt2_out;

  // etl_pdly2_1 lane, one pad on each bit, its tap chosen by a select register loaded from data_in
  // The select register loads on the falling edge, half a period after launch moves A, because a code
  // changed while an edge is in the chain gives X an extra pulse.
  reg  [1:0] pdly2_sel;
  wire [7:0] pdly2_out;
  reg  [7:0] pdly2_q;

  always @(negedge clk)
    pdly2_sel <= data_in[1:0];

  etl_pdly2_1 pdly2_pad_0 (.A(launch[0]), .S0(pdly2_sel[0]), .S1(pdly2_sel[1]), .X(pdly2_out[0]));
  etl_pdly2_1 pdly2_pad_1 (.A(launch[1]), .S0(pdly2_sel[0]), .S1(pdly2_sel[1]), .X(pdly2_out[1]));
  etl_pdly2_1 pdly2_pad_2 (.A(launch[2]), .S0(pdly2_sel[0]), .S1(pdly2_sel[1]), .X(pdly2_out[2]));
  etl_pdly2_1 pdly2_pad_3 (.A(launch[3]), .S0(pdly2_sel[0]), .S1(pdly2_sel[1]), .X(pdly2_out[3]));
  etl_pdly2_1 pdly2_pad_4 (.A(launch[4]), .S0(pdly2_sel[0]), .S1(pdly2_sel[1]), .X(pdly2_out[4]));
  etl_pdly2_1 pdly2_pad_5 (.A(launch[5]), .S0(pdly2_sel[0]), .S1(pdly2_sel[1]), .X(pdly2_out[5]));
  etl_pdly2_1 pdly2_pad_6 (.A(launch[6]), .S0(pdly2_sel[0]), .S1(pdly2_sel[1]), .X(pdly2_out[6]));
  etl_pdly2_1 pdly2_pad_7 (.A(launch[7]), .S0(pdly2_sel[0]), .S1(pdly2_sel[1]), .X(pdly2_out[7]));

  always @(posedge clk)
    pdly2_q <= pdly2_out;

  // accumulator on every lane
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      sum <= 8'd0;
    else
      sum <= sum + (dly2_q ^ hold_q ^ dlyt2_q ^ pdly2_q);

endmodule
