// Two values on an enable path whose disable was measured
`timescale 1ns/1ps
module turn_off_measured (EN, Y);
  input EN;
  output Y;
  specify
    (EN => Y) = (2.0, 3.0);
  endspecify
endmodule
