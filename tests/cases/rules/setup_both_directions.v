// A hold-latch check stated in both directions, as the kit states its own
`timescale 1ns/1ps
module setup_both_directions (HOLD_N, MODE, Y);
  input HOLD_N, MODE;
  output Y;
  specify
    (MODE => Y) = (1.0, 1.0);
    $setuphold(negedge HOLD_N, posedge MODE, 5, 5);
    $setuphold(posedge MODE, negedge HOLD_N, 5, 5);
  endspecify
endmodule
