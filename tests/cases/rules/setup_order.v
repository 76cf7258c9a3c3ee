// Setup and hold of D against the rising CLK, in the order of the Liberty
`timescale 1ns/1ps
module setup_order (CLK, D, Q);
  input CLK, D;
  output Q;
  specify
    (CLK => Q) = (1.0, 1.0);
    $setup(D, posedge CLK, 0.2);
    $hold(posedge CLK, D, 0.1);
  endspecify
endmodule
