`ifdef USE_POWER_PINS
wire powered;
`else
wire unpowered;
    `else
wire again;
`endif
