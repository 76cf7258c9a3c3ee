`define PAD_POWERED
`undef PAD_POWERED
`ifdef PAD_POWERED
wire still_defined;
`else
wire was_undefined;
`endif
