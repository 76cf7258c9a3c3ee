// Two values on an enable path whose condition lets the output reach Z
`timescale 1ns/1ps
module turn_off_allowed (EN, S, Y);
  input EN, S;
  output Y;
  specify
    if (S) (EN => Y) = (2.0, 3.0);
    if (!S) (EN => Y) = (2.0, 3.0, 4.0);
  endspecify
endmodule
