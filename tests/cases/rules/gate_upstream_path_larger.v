// A gate delay ahead of the destination, smaller than the path
`timescale 1ns/1ps
module gate_upstream_path_larger (a, b, z);
  input a, b;
  output z;
  wire n;
  and #(2, 3) g2 (n, a, b);
  buf g3 (z, n);
  specify
    (a => z) = (4, 5);
  endspecify
endmodule
