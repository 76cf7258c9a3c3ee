// Path delay naming a specparam that is not declared
module parse_undeclared_specparam (input a, output y);
  specify
    specparam tRise = 5;
    (a => y) = (tRise, tFal);
  endspecify
endmodule
