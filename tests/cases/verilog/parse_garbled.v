// Path with its equals sign missing
module parse_garbled (input a, output y);
  specify
    (a => y) 5;
  endspecify
endmodule
