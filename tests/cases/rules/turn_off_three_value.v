// Three values on an enable path: rise, fall and turn-off, the finding R18 case
`timescale 1ns/1ps
module turn_off_three_value (EN, Y);
  input EN;
  output Y;
  specify
    (EN => Y) = (2.0, 3.0, 5.0);
  endspecify
endmodule
