// Empty declarations of two fixture cells, as the kit's blackbox files hold
`timescale 1ns / 1ps

(* blackbox *)
module sky130_fd_io__top_fixture_qualifies (A, OE_N, PAD);
  input A;
  input [1:0] OE_N;
  inout PAD;
endmodule

(* blackbox *)
module sky130_fd_io__top_fixture_nospecify (OUT, PAD);
  input OUT;
  inout PAD;
endmodule
