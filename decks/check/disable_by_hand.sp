* disable check by hand
* sky130_fd_io__top_gpiov2, tt_tt_025C_1v80_3v30, push-pull, OE_N 20-80 % in 0.01 ns
* Run it from a folder that holds disable_by_hand_models.sp, the file with the .lib line of the
* corner and the .include of the prepared netlist.
.include "disable_by_hand_models.sp"
.temp 25
.option num_threads=1

* supplies
vvccd vccd 0 1.8
vvcchib vcchib 0 1.8
vvddio vddio 0 3.3
vvddio_q vddio_q 0 3.3
vvdda vdda 0 3.3
vvswitch vswitch 0 3.3
vvssa vssa 0 0
vvssd vssd 0 0
vvssio vssio 0 0
vvssio_q vssio_q 0 0

* push-pull mode, DM = 110 and SLOW = 0
vdm_2 dm_2 0 1.8
vdm_1 dm_1 0 1.8
vdm_0 dm_0 0 0
vslow slow 0 0

* static pins
venable_h enable_h 0 3.3
vhld_h_n hld_h_n 0 3.3
venable_vdda_h enable_vdda_h 0 3.3
venable_inp_h enable_inp_h 0 0
venable_vswitch_h enable_vswitch_h 0 0
venable_vddio enable_vddio 0 1.8
vinp_dis inp_dis 0 0
vhld_ovr hld_ovr 0 0
vib_mode_sel ib_mode_sel 0 0
vvtrip_sel vtrip_sel 0 0
vanalog_en analog_en 0 0
vanalog_pol analog_pol 0 0
vanalog_sel analog_sel 0 0

* OE_N rises at 5 ns in 0.01 / 0.6 ns, 0.9 V at 5.008333 ns
voe_n oe_n 0 pwl(0 0 5n 0 5.0166667n 1.8)

* 1 to Z: OUT high, PAD starts at 3.3 V, pull to 0 V
vout_1z out_1z 0 1.8
rpull_1z pad_1z 0 1k
xpad_1z amuxbus_a_1z amuxbus_b_1z analog_en analog_pol analog_sel dm_2 dm_1 dm_0 enable_h enable_inp_h
+ enable_vdda_h enable_vddio enable_vswitch_h hld_h_n hld_ovr ib_mode_sel in_1z in_h_1z inp_dis oe_n out_1z pad_1z
+ pad_a_esd_0_h_1z pad_a_esd_1_h_1z pad_a_noesd_h_1z slow tie_hi_esd_1z tie_lo_esd_1z vccd vcchib
+ vdda vddio vddio_q vssa vssd vssio vssio_q vswitch vtrip_sel sky130_fd_io__top_gpiov2

* 0 to Z: OUT low, PAD starts at 0 V, pull to 3.3 V
vout_0z out_0z 0 0
rpull_0z pad_0z vddio 1k
xpad_0z amuxbus_a_0z amuxbus_b_0z analog_en analog_pol analog_sel dm_2 dm_1 dm_0 enable_h enable_inp_h
+ enable_vdda_h enable_vddio enable_vswitch_h hld_h_n hld_ovr ib_mode_sel in_0z in_h_0z inp_dis oe_n out_0z pad_0z
+ pad_a_esd_0_h_0z pad_a_esd_1_h_0z pad_a_noesd_h_0z slow tie_hi_esd_0z tie_lo_esd_0z vccd vcchib
+ vdda vddio vddio_q vssa vssd vssio vssio_q vswitch vtrip_sel sky130_fd_io__top_gpiov2

* initial PAD levels
.ic v(pad_1z)=3.3 v(pad_0z)=0

.control
tran 10p 15n 0 10p

* driven levels at the start of the OE_N ramp
meas tran level_1z find v(pad_1z) at=5n
meas tran level_0z find v(pad_0z) at=5n

* delay targets, 0.33 V (10 % of VDDIO) off the driven level
let threshold_1z = level_1z - 0.33
let threshold_0z = level_0z + 0.33
print threshold_1z threshold_0z

* 1 to Z, delay and 80 % to 20 % of VDDIO
meas tran delay_1z trig v(oe_n) val=0.9 rise=1 targ v(pad_1z) val=$&threshold_1z td=5n fall=1
meas tran transition_1z trig v(pad_1z) val=2.64 td=5n fall=1 targ v(pad_1z) val=0.66 td=5n fall=1

* 0 to Z, delay and 20 % to 80 % of VDDIO
meas tran delay_0z trig v(oe_n) val=0.9 rise=1 targ v(pad_0z) val=$&threshold_0z td=5n rise=1
meas tran transition_0z trig v(pad_0z) val=0.66 td=5n rise=1 targ v(pad_0z) val=2.64 td=5n rise=1
.endc
.end
