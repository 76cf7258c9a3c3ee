// Parallel paths between scalars and buses
module parse_parallel_paths (input a, input [3:0] bus, output y, output [3:0] q);
  specify
    (a => y) = 2;
    (bus => q) = 3;
  endspecify
endmodule
