`define PAD_POWERED
`ifdef PAD_POWERED
wire powered;
`else
wire unpowered;
`endif
`ifdef PAD_UNPOWERED
wire never;
`endif
