`ifdef USE_POWER_PINS
`endif
  `endif
