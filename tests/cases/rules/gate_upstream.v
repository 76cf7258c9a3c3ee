// A gate delay ahead of the destination, larger than the path
`timescale 1ns/1ps
module gate_upstream (a, b, z);
  input a, b;
  output z;
  wire n;
  and #(2, 3) g2 (n, a, b);
  buf g3 (z, n);
  specify
    (a => z) = (1, 1);
  endspecify
endmodule
