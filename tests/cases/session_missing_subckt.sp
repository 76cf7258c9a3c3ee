* Vetrace test case: an instance of a subcircuit that no file defines
v1 a 0 1
x1 a b nokit_missing_subckt
r1 b 0 1k
.end
