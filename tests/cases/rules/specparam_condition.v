// A specparam at 0 as a path condition, so only the ifnone path applies
`timescale 1ns/1ps
module specparam_condition (a, y);
  input a;
  output y;
  buf b1 (y, a);
  specify
    specparam S = 0;
    if (S) (a => y) = (3.6, 3.0);
    ifnone (a => y) = (3.0, 3.6);
  endspecify
endmodule
