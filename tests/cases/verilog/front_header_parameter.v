// Port range from a parameter of the module header, which the reader skips
module front_header_parameter #(parameter WIDTH = 4) (input [WIDTH-1:0] a, output [WIDTH-1:0] y);
  specify
    (a => y) = 1;
  endspecify
endmodule
