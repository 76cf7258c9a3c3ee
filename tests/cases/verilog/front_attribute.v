// Attributes before a module and an item, and an always block on every input
(* blackbox *)
module front_attribute (input a, input b, output reg y);
  (* keep *) wire both = a & b;
  always @(*) y = both;
  specify
    (a, b *> y) = 1.5;
  endspecify
endmodule
