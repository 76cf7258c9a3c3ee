* Made-up cells for the vetrace kit tests, not from any kit

.subckt sky130_fd_io__fixture_inner a b
R1 a b 1k
.ends

.SUBCKT sky130_fd_io__top_fixture_hand OUT OE_N PAD DM[1] DM[0] VCCD VSSD
X1 OUT PAD sky130_fd_io__fixture_inner
.ENDS sky130_fd_io__top_fixture_hand

.subckt sky130_fd_io__top_fixture_qualifies a oe_n<1> oe_n<0> pad
+ vccd vssd
X1 a pad sky130_fd_io__fixture_inner
.ends

.subckt sky130_fd_io__top_fixture_nospecify out pad vccd vssd
X1 out pad sky130_fd_io__fixture_inner
.ends
