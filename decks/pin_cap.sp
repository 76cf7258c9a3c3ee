* Pin capacitance and PAD release
.lib "{models}" {section}
.include "{netlist}"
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

* OUT and OE_N, driver off and OUT low to start
vout out 0 pwl(0 0)
voe_n oe_n 0 pwl(0 {vcchib})

* PAD source behind a resistor, 1 mOhm for the PAD ramp and altered for the later runs
vpad pad_source 0 pwl(0 {pad_low} {ramp_start} {pad_low} {ramp_stop} {pad_high}) ac 1
rpad pad_source pad {source_resistance}

xpad amuxbus_a amuxbus_b analog_en analog_pol analog_sel dm_2 dm_1 dm_0 enable_h enable_inp_h
+ enable_vdda_h enable_vddio enable_vswitch_h hld_h_n hld_ovr ib_mode_sel in in_h inp_dis oe_n out pad
+ pad_a_esd_0_h pad_a_esd_1_h pad_a_noesd_h slow tie_hi_esd tie_lo_esd vccd vcchib
+ vdda vddio vddio_q vssa vssd vssio vssio_q vswitch vtrip_sel {cell}
.end
