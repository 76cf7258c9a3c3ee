`define DELAY_RISE 1.25
`define DELAY_FALL (`DELAY_RISE + 0.5)
`define SLOW_BIT 3
module pre_expression (input [7:0] a, output y);
  assign #(`DELAY_RISE, `DELAY_FALL) y = a[`SLOW_BIT] & ~a[`SLOW_BIT + 1];
endmodule
