// A parameter at 0 beside an input in a path condition, so the condition never holds
`timescale 1ns/1ps
module parameter_and_input (a, s, y);
  input a, s;
  output y;
  parameter P = 0;
  buf b1 (y, a);
  specify
    if (P & s) (a => y) = (3.6, 3.0);
    ifnone (a => y) = (3.0, 3.6);
  endspecify
endmodule
