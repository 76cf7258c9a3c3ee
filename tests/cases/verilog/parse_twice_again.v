// Second definition of parse_twice
`ifdef USE_POWER_PINS

module parse_twice (inout VDD, input a, output y);
endmodule
`endif
