* Vetrace test case: 1k into 1p under KLU, driven by a 10 ps step at 1 ns
.options klu
v1 in 0 pulse(0 1 1n 10p 10p 5n 20n)
r1 in out 1k
c1 out 0 1p
.end
