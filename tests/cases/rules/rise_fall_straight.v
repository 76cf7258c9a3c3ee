// Rise and fall in their own slots, the model a third slower than the measurement
`timescale 1ns/1ps
module rise_fall_straight (A, Y);
  input A;
  output Y;
  specify
    (A => Y) = (2.667, 4.0);
  endspecify
endmodule
