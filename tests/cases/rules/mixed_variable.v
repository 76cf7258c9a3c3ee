// A gate delay held in a variable beside a path to the same output, as the kit's #slow_delay
`timescale 1ns/1ps
module mixed_variable (A, EN, Y);
  input A, EN;
  output Y;
  integer run_delay;
  initial run_delay = 2;
  bufif1 #run_delay driver (Y, A, EN);
  specify
    (A => Y) = (1.0, 1.0);
  endspecify
endmodule
