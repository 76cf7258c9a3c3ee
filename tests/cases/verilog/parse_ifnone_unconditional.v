// Ifnone beside an unconditional path, then corrected
module parse_ifnone_unconditional (input a, input s, output y);
  specify
    (a => y) = 2;
    ifnone (a => y) = 5;
  endspecify
endmodule

module parse_ifnone_unconditional_fixed (input a, input s, output y);
  specify
    if (s) (a => y) = 2;
    ifnone (a => y) = 5;
  endspecify
endmodule
