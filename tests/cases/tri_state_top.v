// One gpiov2 pad for the writer's OpenSTA test
module tri_state_top (out, oe_n, pad);
  input out;
  input oe_n;
  inout pad;

  sky130_fd_io__top_gpiov2 pad_cell (.OUT(out), .OE_N(oe_n), .PAD(pad));
endmodule
