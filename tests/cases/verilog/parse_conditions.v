// Conditional paths and ifnone
module parse_conditions (input a, input b, input [1:0] s, input c, output y);
  specify
    if (a & !b) (c => y) = 3;
    if (s == 2'b10) (c => y) = 4;
    ifnone (c => y) = 9;
  endspecify
endmodule
