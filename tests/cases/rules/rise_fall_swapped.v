// Rise and fall swapped, the model a third slower than the measurement
`timescale 1ns/1ps
module rise_fall_swapped (A, Y);
  input A;
  output Y;
  specify
    (A => Y) = (4.0, 2.667);
  endspecify
endmodule
