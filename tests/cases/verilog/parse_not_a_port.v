// Path to a net that is not a port
module parse_not_a_port (input a, output y);
  wire w;
  assign y = w;
  specify
    (a => w) = 2;
  endspecify
endmodule
