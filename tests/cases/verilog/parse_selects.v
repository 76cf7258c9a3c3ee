// Bit and part selects in paths
module parse_selects (input [7:0] data, input [2:0] DM, output [3:0] q, output y);
  specify
    (DM[2] => y) = 1;
    (data[7:4] => q) = 2;
    (data[0] *> q[3:2]) = 3;
  endspecify
endmodule
