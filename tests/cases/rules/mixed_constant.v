// A constant assignment delay beside a path to the same output
`timescale 1ns/1ps
module mixed_constant (A, Y);
  input A;
  output Y;
  assign #3 Y = A;
  specify
    (A => Y) = (2.0, 2.0);
  endspecify
endmodule
