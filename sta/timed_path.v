// Timed path for OpenSTA: a core buffer drives OUT of the pad

module timed_path (core_in, pad);
  input core_in;
  output pad;
  wire out;

  sky130_fd_sc_hd__buf_2 buffer (
    .A(core_in),
    .X(out)
  );

  sky130_fd_io__top_gpiov2 gpiov2 (
    .OUT(out),
    .PAD(pad)
  );
endmodule
