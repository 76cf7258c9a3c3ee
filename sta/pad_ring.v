// Pad ring for the OpenSTA read check

module pad_ring (pad, out, oe_n, slow, dm, in);
  inout pad;
  input out;
  input oe_n;
  input slow;
  input [2:0] dm;
  output in;

  // The SDF that Vetrace writes names this instance, so rename it only together with the SDF writer
  sky130_fd_io__top_gpiov2 gpiov2 (
    .PAD(pad),
    .OUT(out),
    .OE_N(oe_n),
    .SLOW(slow),
    .DM(dm),
    .IN(in)
  );
endmodule
