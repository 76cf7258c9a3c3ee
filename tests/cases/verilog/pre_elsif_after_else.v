`ifdef CORNER_SLOW
`else
wire other;
 `elsif CORNER_FAST
`endif
