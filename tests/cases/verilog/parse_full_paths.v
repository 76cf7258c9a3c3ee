// Full paths with lists of ports
module parse_full_paths (input a, input b, input c, output y, output z);
  specify
    (a, b, c *> y, z) = 6;
    (a *> z) = 7;
  endspecify
endmodule
