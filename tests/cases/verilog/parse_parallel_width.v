// Parallel path between unequal widths, then corrected
module parse_parallel_width (input [1:0] a, output [2:0] y);
  specify
    (a => y) = 2;
  endspecify
endmodule

module parse_parallel_width_fixed (input [1:0] a, output [1:0] y);
  specify
    (a => y) = 2;
  endspecify
endmodule
