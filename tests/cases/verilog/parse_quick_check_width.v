// Tutorial quick check on a 4-bit sel and an 8-bit y
module parse_quick_check_parallel (input [3:0] sel, output [7:0] y);
  specify
    (sel => y) = 2;
  endspecify
endmodule

module parse_quick_check_full (input [3:0] sel, output [7:0] y);
  specify
    (sel *> y) = 2;
  endspecify
endmodule
