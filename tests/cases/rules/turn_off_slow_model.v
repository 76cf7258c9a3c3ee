// Six values in their own slots, the model twice as slow as the measurement
`timescale 1ns/1ps
module turn_off_slow_model (EN, Y);
  input EN;
  output Y;
  specify
    (EN => Y) = (2.0, 2.0, 4.0, 10.0, 4.4, 12.0);
  endspecify
endmodule
