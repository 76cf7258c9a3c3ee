// A parameter at 0 as a path condition, so only the ifnone path applies
`timescale 1ns/1ps
module parameter_condition (a, y);
  input a;
  output y;
  parameter P = 0;
  buf b1 (y, a);
  specify
    if (P) (a => y) = (3.6, 3.0);
    ifnone (a => y) = (3.0, 3.6);
  endspecify
endmodule
