* Test case written for Vetrace: a small pad hierarchy for netlist preparation.
* pad_top uses mid_cell, which uses leaf_clamp; spare_cell is never used.

.SUBCKT leaf_clamp GATE IN NBODY VGND
*.PININFO GATE:I IN:B NBODY:B VGND:B
XI1 IN GATE VGND NBODY sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6 mult=1
+ sa=0.0 sb=0.0 sd=0.0 topography=normal area=0.048 perim=0.94
RI9 net18 NBODY sky130_fd_pr__res_generic_m1 W=0.02 L=0.005
.ENDS leaf_clamp

.subckt Mid_Cell a b
+ vgnd vnb
xclamp a b
+ vnb vgnd
+ LEAF_CLAMP
xn1 a b vgnd vnb sky130_fd_pr__nfet_g5v0d10v5 m=2 w = 1.0 l=0.5
.Ends MID_CELL

* Same clamp line in lower case, in a cell pad_top also uses
.subckt other_clamp gate in nbody vgnd
xi1 in gate vgnd nbody sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.40 l=0.60 mult=1
.ends

.subckt spare_cell a vgnd
xs1 a vgnd vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends spare_cell

.SUBCKT pad_top PAD IN VGND VNB
Xmid PAD IN VGND VNB mid_cell
Xother IN PAD VNB VGND other_clamp
.ENDS
