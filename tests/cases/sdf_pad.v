// Test case for the SDF writer: the paths of sdf_pad in two modes
`timescale 1ns / 1ps
module sdf_pad (PAD, OUT, OE_N, MODE);
  inout PAD;
  input OUT, OE_N, MODE;
  bufif0 (PAD, OUT, OE_N);
  specify
    if ( OE_N==1'b0  &  MODE==1'b1 ) (OUT => PAD) = (0, 0);
    if (OE_N==1'b0 & MODE==1'b0) (OUT => PAD) = (0, 0);
    if (MODE==1'b1) (OE_N => PAD) = (0, 0, 0, 0, 0, 0);
    if (MODE==1'b0) (OE_N => PAD) = (0, 0, 0, 0, 0, 0);
  endspecify
endmodule
