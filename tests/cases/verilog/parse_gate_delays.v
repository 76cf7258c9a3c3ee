// Gate, assignment and net delays
module parse_gate_delays (input a, input b, input x, input en, output y, output z, output n, output v, output PAD);
  and #2 g (y, a, b);
  bufif1 (strong1, pull0) #slow_delay d (PAD, x, en);
  or #(1, 2) h (z, a, b);
  not #(4:5:6) (n, a);
  assign #3 v = a;
  wire #100 e = a & b;
endmodule
