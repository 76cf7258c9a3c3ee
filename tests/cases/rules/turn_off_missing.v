// Two values on an enable path that the Liberty's three_state names
`timescale 1ns/1ps
module turn_off_missing (A, EN, Y);
  input A, EN;
  output Y;
  specify
    (A => Y) = (1.0, 1.2);
    (EN => Y) = (2.0, 3.0);
  endspecify
endmodule
