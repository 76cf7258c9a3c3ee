// Module read twice
module parse_twice (
`ifdef USE_POWER_PINS
  inout VDD,
`endif
  input a, output y);
endmodule
