// Made-up cells for the vetrace kit tests, not from any kit
`timescale 1ns / 1ps

// The fixture's pad in hand, with the data and the enable and disable paths
module sky130_fd_io__top_fixture_hand (OUT, OE_N, PAD, DM
`ifdef USE_POWER_PINS
  , VCCD, VSSD
`endif
);
  input OUT;
  input OE_N;
  inout PAD;
  input [1:0] DM;
`ifdef USE_POWER_PINS
  inout VCCD;
  inout VSSD;
`endif

  bufif0 (PAD, OUT, OE_N);

  specify
    (OUT => PAD) = (1.0, 1.0);
    (OE_N => PAD) = (1.0, 1.0, 1.0, 1.0, 1.0, 1.0);
    $width(posedge OE_N, 2.0);
  endspecify
endmodule

// One path into PAD from a port the pad in hand does not have
module sky130_fd_io__top_fixture_qualifies (A, OE_N, PAD
`ifdef USE_POWER_PINS
  , VCCD, VSSD
`endif
);
  input A;
  input [1:0] OE_N;
  inout PAD;
`ifdef USE_POWER_PINS
  inout VCCD;
  inout VSSD;
`endif

  bufif0 (PAD, A, OE_N[0]);

  specify
    (A => PAD) = (0.5, 0.5);
    $width(posedge A, 1.0);
    $width(negedge A, 1.0);
  endspecify
endmodule

// A model with no subcircuit
module sky130_fd_io__top_fixture_nosubckt (OUT, PAD);
  input OUT;
  output PAD;

  buf (PAD, OUT);

  specify
    (OUT => PAD) = (1.0, 1.0);
  endspecify
endmodule

// A model with no specify block that drives PAD through a three-state gate
module sky130_fd_io__top_fixture_nospecify (OUT, PAD
`ifdef USE_POWER_PINS
  , VCCD, VSSD
`endif
);
  input OUT;
  inout PAD;
`ifdef USE_POWER_PINS
  inout VCCD;
  inout VSSD;
`endif

  bufif1 (PAD, OUT, VCCD);
endmodule
