// Six values with 0Z and Z1 in each other's slot
`timescale 1ns/1ps
module turn_off_wrong_slot (EN, Y);
  input EN;
  output Y;
  specify
    (EN => Y) = (1.0, 1.0, 5.0, 2.0, 2.2, 6.0);
  endspecify
endmodule
