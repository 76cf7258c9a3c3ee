// Condition that can never hold, then corrected
module parse_never_true (input a, input b, output y);
  specify
    if (a & !a) (b => y) = 3;
  endspecify
endmodule

module parse_never_true_fixed (input a, input c, input b, output y);
  specify
    if (a & !c) (b => y) = 3;
  endspecify
endmodule
