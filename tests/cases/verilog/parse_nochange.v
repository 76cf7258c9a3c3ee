// Timing check the reader does not support
module parse_nochange (input clk, input d, output q);
  specify
    $nochange(posedge clk, d, 0, 0);
  endspecify
endmodule
