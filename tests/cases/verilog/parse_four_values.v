// Path with four delay values
module parse_four_values (input a, output y);
  specify
    (a => y) = (1, 2, 3, 4);
  endspecify
endmodule
