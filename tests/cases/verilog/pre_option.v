`ifndef PAD_BITS
`define PAD_BITS 1
`endif
module pre_option (
`ifdef USE_POWER_PINS
  inout VDDIO,
`endif
  output [`PAD_BITS-1:0] PAD
);
endmodule
