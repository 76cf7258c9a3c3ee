// A push-pull path with two values, which cannot reach Z
`timescale 1ns/1ps
module push_pull (A, Y);
  input A;
  output Y;
  specify
    (A => Y) = (2.0, 3.0);
  endspecify
endmodule
