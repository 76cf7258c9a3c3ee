* timed path: a core buffer drives OUT, PAD drives the board load
.lib "{models}" {section}
.include "{netlist}"
.include "{buffer_netlist}"
.temp {temperature}
.option num_threads=1

* supplies
vvccd vccd 0 {vccd}
vvcchib vcchib 0 {vcchib}
vvddio vddio 0 {vddio}
vvddio_q vddio_q 0 {vddio}
vvdda vdda 0 {vdda}
vvswitch vswitch 0 {vswitch}
vvssa vssa 0 0
vvssd vssd 0 0
vvssio vssio 0 0
vvssio_q vssio_q 0 0

* static pins of the mode
{static_sources}

* stimulus on the buffer input, the buffer on VCCD and the board load
vbuffer_in buffer_in 0 pulse(0 {vccd} {edge_start} {rise_ramp} {fall_ramp} {pulse_width} {period})
voe_n oe_n 0 0
xbuffer buffer_in vssd vssd vccd vccd out {buffer}
cload pad 0 {board_load}

xpad amuxbus_a amuxbus_b analog_en analog_pol analog_sel dm_2 dm_1 dm_0 enable_h enable_inp_h
+ enable_vdda_h enable_vddio enable_vswitch_h hld_h_n hld_ovr ib_mode_sel in in_h inp_dis oe_n out pad
+ pad_a_esd_0_h pad_a_esd_1_h pad_a_noesd_h slow tie_hi_esd tie_lo_esd vccd vcchib
+ vdda vddio vddio_q vssa vssd vssio vssio_q vswitch vtrip_sel {cell}
.end
