// Non-ANSI port list
module parse_ports_non_ansi (y, DM, OE_N, PAD);
  inout PAD;
  input [2:0] DM;
  input OE_N;
  output [3:0] y;
endmodule
