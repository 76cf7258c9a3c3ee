module pre_unterminated_ifdef;
`ifdef USE_POWER_PINS
  `ifdef FUNCTIONAL
  `endif
  wire power;
endmodule
