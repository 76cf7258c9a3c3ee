# Findings on the kit's gpiov2 views, CI sample

This is the findings part of build/report/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.md, written by
`vetrace report` in the clean-clone CI run on commit 7313b7f (`taskset -c 0,1 bash .ci/run`, 2 cores). Its sections
below are copied as the run wrote them. The kit-median part of the same file is summed up in reports/ci_sample.rst,
and the plot of the histogram, build/report/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30_histogram.png, is not
committed. doc/findings.rst explains the views and the rules.

In short, for DM = 110 and SLOW = 0 at tt:

- The kit's Verilog model gives 0 ns on every path, so each of its delays is 100 percent below the measurement, and
  neither the rise and fall rule nor the slot rule can fit a scale to it.
- The kit's Liberty is slower than the measurement at the reference point, by 38.6 to 41.7 percent on the data and
  enable delays and by 54.9 and 82.1 percent on the two disable delays.
- The six `bufif1 #slow_delay` gates on PAD mix a run-time gate delay with the specify paths to PAD.
- The turn-off and order rules stay silent on all 32 paths and all 53 setup and hold checks.
- Only one of the 12 Verilog states with an OUT path, and one of the 12 with an OE_N path, is measured.

## Per-state comparison

Each measured delay is read at the SDF reference point, input transition 0.01 ns and 5.63468 pF on PAD in all (5 pF on the board). The Verilog view is the delay module sky130_fd_io__top_gpiov2 of the kit's sky130_fd_io.v applies in the arc's state, the least of the paths whose condition holds, else the ifnone path. The kit view is the kit's Liberty table of the same arc and `when` at the same point, a disable table at the kit's lightest load. Errors are against the measurement.

| arc | transition | Verilog state | measured (ns) | Verilog (ns) | Verilog line | Verilog error (%) | kit (ns) | kit error (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| OUT to PAD, combinational | 01 | OE_N=0 DM[2]=1 DM[1]=1 DM[0]=0 SLOW=0 | 2.817 | 0 | 4836 | -100.0 | 3.929 | 39.5 |
| OUT to PAD, combinational | 10 | OE_N=0 DM[2]=1 DM[1]=1 DM[0]=0 SLOW=0 | 2.872 | 0 | 4836 | -100.0 | 4.033 | 40.5 |
| OE_N to PAD, three_state_enable | Z1 | DM[2]=1 DM[1]=1 DM[0]=0 SLOW=0 | 2.827 | 0 | 4843 | -100.0 | 4.006 | 41.7 |
| OE_N to PAD, three_state_enable | Z0 | DM[2]=1 DM[1]=1 DM[0]=0 SLOW=0 | 3.124 | 0 | 4843 | -100.0 | 4.329 | 38.6 |
| OE_N to PAD, three_state_disable | 0Z | DM[2]=1 DM[1]=1 DM[0]=0 SLOW=0 | 1.486 | 0 | 4843 | -100.0 | 2.301 | 54.9 |
| OE_N to PAD, three_state_disable | 1Z | DM[2]=1 DM[1]=1 DM[0]=0 SLOW=0 | 1.251 | 0 | 4843 | -100.0 | 2.278 | 82.1 |

The measured `when` of these rows is `!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW & ENABLE_H & HLD_H_N & ENABLE_VDDA_H & !ENABLE_INP_H & !ENABLE_VSWITCH_H & ENABLE_VDDIO & !INP_DIS & !HLD_OVR & !IB_MODE_SEL & !VTRIP_SEL & !ANALOG_EN & !ANALOG_POL & !ANALOG_SEL` for the first row; the CSV gives each.

Notes on the Verilog view:

- bufif1 dm2 #slow_delay at line 4961 is not constant, and a simulator applies the larger.
- bufif1 dm3 #slow_delay at line 4962 is not constant, and a simulator applies the larger.
- bufif1 dm4 #slow_delay at line 4963 is not constant, and a simulator applies the larger.
- bufif1 dm5 #slow_delay at line 4964 is not constant, and a simulator applies the larger.
- bufif1 dm6 #slow_delay at line 4965 is not constant, and a simulator applies the larger.
- bufif1 dm7 #slow_delay at line 4966 is not constant, and a simulator applies the larger.

## Findings on the kit's views

| rule | fires | silent | not judged |
| --- | --- | --- | --- |
| rise_fall_swapped | 0 | 0 | 1 |
| turn_off_missing | 0 | 32 | 0 |
| turn_off_slot | 0 | 0 | 1 |
| setup_hold_order | 0 | 53 | 0 |
| mixed_delays | 6 | 0 | 0 |

Findings, each at its line of sky130_fd_io.v:

| rule | line | state | finding |
| --- | --- | --- | --- |
| mixed_delays | 4961 |  | bufif1 dm2 #slow_delay drives PAD beside the 24 specify paths at lines 4836 to 4863; a simulator applies the larger of the two delays, not their sum, and this one is not constant but set at run time, so the delay applied to PAD cannot be read from the source |
| mixed_delays | 4962 |  | bufif1 dm3 #slow_delay drives PAD beside the 24 specify paths at lines 4836 to 4863; a simulator applies the larger of the two delays, not their sum, and this one is not constant but set at run time, so the delay applied to PAD cannot be read from the source |
| mixed_delays | 4963 |  | bufif1 dm4 #slow_delay drives PAD beside the 24 specify paths at lines 4836 to 4863; a simulator applies the larger of the two delays, not their sum, and this one is not constant but set at run time, so the delay applied to PAD cannot be read from the source |
| mixed_delays | 4964 |  | bufif1 dm5 #slow_delay drives PAD beside the 24 specify paths at lines 4836 to 4863; a simulator applies the larger of the two delays, not their sum, and this one is not constant but set at run time, so the delay applied to PAD cannot be read from the source |
| mixed_delays | 4965 |  | bufif1 dm6 #slow_delay drives PAD beside the 24 specify paths at lines 4836 to 4863; a simulator applies the larger of the two delays, not their sum, and this one is not constant but set at run time, so the delay applied to PAD cannot be read from the source |
| mixed_delays | 4966 |  | bufif1 dm7 #slow_delay drives PAD beside the 24 specify paths at lines 4836 to 4863; a simulator applies the larger of the two delays, not their sum, and this one is not constant but set at run time, so the delay applied to PAD cannot be read from the source |

Not judged, each at its line of sky130_fd_io.v:

| rule | line | state | finding |
| --- | --- | --- | --- |
| rise_fall_swapped | 4836 | OE_N=0 DM[2]=1 DM[1]=1 DM[0]=0 SLOW=0 | OUT to PAD gives rise 0 ns and fall 0 ns against the measured 2.817 ns and 2.872 ns; a zero delay fits no scale |
| turn_off_slot | 4843 | DM[2]=1 DM[1]=1 DM[0]=0 SLOW=0 | OE_N to PAD gives 0Z 0 ns against 1.486 ns, Z1 0 ns against 2.827 ns, 1Z 0 ns against 1.251 ns, Z0 0 ns against 3.124 ns; a zero delay fits no scale |

The findings CSV lists every judgement, the silent ones too.

## States not measured

These Verilog states have a path, and no measured arc covers them.

| path | states with a path | not measured | first states not measured |
| --- | --- | --- | --- |
| INP_DIS to IN | 1 | 1 | every state |
| INP_DIS to IN_H | 1 | 1 | every state |
| PAD to IN | 4 | 4 | IB_MODE_SEL=0 VTRIP_SEL=0; IB_MODE_SEL=1 VTRIP_SEL=0; IB_MODE_SEL=0 VTRIP_SEL=1; ... |
| PAD to IN_H | 4 | 4 | IB_MODE_SEL=0 VTRIP_SEL=0; IB_MODE_SEL=1 VTRIP_SEL=0; IB_MODE_SEL=0 VTRIP_SEL=1; ... |
| OUT to PAD | 12 | 11 | OE_N=0 DM[2]=1 DM[1]=0 DM[0]=0 SLOW=0; OE_N=0 DM[2]=0 DM[1]=1 DM[0]=0 SLOW=0; OE_N=0 DM[2]=1 DM[1]=0 DM[0]=1 SLOW=0; ... |
| OE_N to PAD | 12 | 11 | DM[2]=1 DM[1]=0 DM[0]=0 SLOW=0; DM[2]=0 DM[1]=1 DM[0]=0 SLOW=0; DM[2]=1 DM[1]=0 DM[0]=1 SLOW=0; ... |

## Error histogram

Counts of the signed error against the measurement, per timing_type. The kit series holds every table point compared at equal index, delays and slews; the Verilog series holds the delays at the reference point. The same counts are plotted in `sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30_histogram.png`.

| error (%) | combinational kit | three_state_enable kit | three_state_disable kit | combinational Verilog | three_state_enable Verilog | three_state_disable Verilog |
| --- | --- | --- | --- | --- | --- | --- |
| below -100 | 0 | 0 | 0 | 0 | 0 | 0 |
| -100 to -90 | 0 | 0 | 0 | 2 | 2 | 2 |
| -90 to -80 | 0 | 0 | 0 | 0 | 0 | 0 |
| -80 to -70 | 0 | 0 | 0 | 0 | 0 | 0 |
| -70 to -60 | 0 | 0 | 0 | 0 | 0 | 0 |
| -60 to -50 | 0 | 0 | 0 | 0 | 0 | 0 |
| -50 to -40 | 0 | 0 | 0 | 0 | 0 | 0 |
| -40 to -30 | 0 | 0 | 0 | 0 | 0 | 0 |
| -30 to -20 | 0 | 0 | 0 | 0 | 0 | 0 |
| -20 to -10 | 0 | 0 | 0 | 0 | 0 | 0 |
| -10 to 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0 to 10 | 9 | 9 | 0 | 0 | 0 | 0 |
| 10 to 20 | 18 | 18 | 0 | 0 | 0 | 0 |
| 20 to 30 | 22 | 21 | 0 | 0 | 0 | 0 |
| 30 to 40 | 23 | 25 | 0 | 0 | 0 | 0 |
| 40 to 50 | 12 | 10 | 2 | 0 | 0 | 0 |
| 50 to 60 | 9 | 10 | 1 | 0 | 0 | 0 |
| 60 to 70 | 3 | 3 | 1 | 0 | 0 | 0 |
| 70 to 80 | 0 | 0 | 1 | 0 | 0 | 0 |
| 80 to 90 | 0 | 0 | 1 | 0 | 0 | 0 |
| 90 to 100 | 0 | 0 | 0 | 0 | 0 | 0 |
| 100 and above | 0 | 0 | 0 | 0 | 0 | 0 |
| total | 96 | 96 | 6 | 2 | 2 | 2 |
