// Timescale and celldefine
`timescale 1ns / 10ps
`celldefine
module parse_directives_cell (input a, output y);
  specify
    (a => y) = 1;
  endspecify
endmodule
`endcelldefine

module parse_directives_plain (input a, output y);
endmodule
