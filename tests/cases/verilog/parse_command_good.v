// Small cell for vetrace specify
module parse_command_good (input clk, input d, input s, input [1:0] a, output [1:0] y, output q);
  specify
    specparam tCQ = 3;
    (a *> y) = (2, 3);
    (posedge clk => (q : d)) = tCQ;
    if (s) (d => q) = 5;
    ifnone (d => q) = 6;
    $setup(d, posedge clk, 2);
    $hold(posedge clk, d, 1);
  endspecify
endmodule
