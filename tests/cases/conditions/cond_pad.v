// Condition cases: a pad with a two-bit mode, an enable and overlapping or wide conditions
module cond_pad (OUT, OE_N, MODE, EN, PAD);
  input OUT;
  input OE_N;
  input [1:0] MODE;
  input EN;
  inout PAD;
  specify
    if (OE_N==1'b0 & MODE[1]==1'b1 & MODE[0]==1'b0) (OUT => PAD) = (0:0:0, 0:0:0);
    if ( OE_N==1'b0  &  MODE[1]==1'b0 ) (OUT => PAD) = (0:0:0, 0:0:0);
    if (MODE[1]==1'b1 | MODE[0]==1'b1) (OE_N => PAD) = (0:0:0, 0:0:0, 0:0:0, 0:0:0, 0:0:0, 0:0:0);
  endspecify
endmodule

module cond_overlap (OUT, OE_N, MODE, PAD);
  input OUT;
  input OE_N;
  input [1:0] MODE;
  inout PAD;
  specify
    if (OE_N==1'b0 & MODE[1]==1'b1) (OUT => PAD) = (0:0:0, 0:0:0);
    if (OE_N==1'b0 & MODE[0]==1'b0) (OUT => PAD) = (0:0:0, 0:0:0);
  endspecify
endmodule

module cond_wide (OUT, OE_N, MODE, PAD);
  input OUT;
  input OE_N;
  input [1:0] MODE;
  inout PAD;
  specify
    if (MODE==2'b10) (OUT => PAD) = (0:0:0, 0:0:0);
  endspecify
endmodule
