* Test case written for Vetrace: a cell that uses a subcircuit nobody defines.

.SUBCKT broken_top A B VGND
XR1 A B sky130_fd_pr__res_generic_m1 w=1 l=1
Xlost A B
+ VGND nokit_lost_cell
.ENDS broken_top
