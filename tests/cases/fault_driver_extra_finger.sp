* Test case written for Vetrace: the unit pull-up split into two cards, one more than the
* fault expects.

.SUBCKT sky130_fd_io__gpio_pudrvr_unit_2_5 PD PGIN PS
Xpdrv_q0 PD PGIN PS PS sky130_fd_pr__pfet_g5v0d10v5 m=1 w=5.0 l=0.6 mult=1
Xpdrv_q1 PD PGIN PS PS sky130_fd_pr__pfet_g5v0d10v5 m=1 w=5.0 l=0.6 mult=1
.ENDS sky130_fd_io__gpio_pudrvr_unit_2_5

.SUBCKT sky130_fd_io__com_pudrvr_strong_slow PAD PU_H_N VCC_IO VGND_IO VPB_DRVR
Xpdrv_q0 PAD PU_H_N VCC_IO VPB_DRVR sky130_fd_pr__pfet_g5v0d10v5 m=8 w=7.0 l=0.5
+ mult=1 sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS sky130_fd_io__com_pudrvr_strong_slow
