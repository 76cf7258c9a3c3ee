`ifdef CORNER_SLOW
  corner_slow
`elsif CORNER_FAST
  `ifdef HIGH_VOLTAGE
    fast_high
  `elsif LOW_VOLTAGE
    fast_low
  `else
    fast_nominal
  `endif
`elsif CORNER_TYPICAL
  typical
`else
  unknown
`endif
done
