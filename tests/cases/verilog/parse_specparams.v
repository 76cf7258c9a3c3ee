// Specparams of one value, a triple and derived values
module parse_specparams (input a, output y);
  specify
    specparam tSingle = 4;
    specparam tTriple = 1:2:3;
    specparam tDerived = tSingle * 2 + 1;
    specparam tScaled = tTriple + 10, tHalf = 2.5;
    (a => y) = tDerived;
  endspecify
endmodule
