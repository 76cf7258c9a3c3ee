// Setup with its data and reference events exchanged
`timescale 1ns/1ps
module setup_swapped (CLK, D, Q);
  input CLK, D;
  output Q;
  specify
    (CLK => Q) = (1.0, 1.0);
    $setup(posedge CLK, D, 0.2);
    $hold(posedge CLK, D, 0.1);
  endspecify
endmodule
