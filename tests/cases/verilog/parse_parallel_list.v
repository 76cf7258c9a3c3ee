// Parallel path with a list of sources
module parse_parallel_list (input a, input b, output y);
  specify
    (a, b => y) = 2;
  endspecify
endmodule
