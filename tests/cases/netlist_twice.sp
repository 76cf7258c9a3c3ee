* Test case written for Vetrace: one cell with two identical clamp lines.

.SUBCKT twin_top GATE IN NBODY VGND
XI1 IN GATE VGND NBODY sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6
XI1 IN GATE VGND NBODY sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6
.ENDS twin_top
