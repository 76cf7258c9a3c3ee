# Port OUT without its ground
cell = "missing_key"
title = "Output pad cut down to one mode pin and one enable"

[[supply]]
name = "VCCD"
level = "vccd"
signoff = "vdd"

[[supply]]
name = "VCCHIB"
level = "vcchib"
signoff = "vdd"

[[supply]]
name = "VDDIO"
level = "vddio"
signoff = "vddio"

[[supply]]
name = "VSSD"
level = "0"
signoff = "0"

[[supply]]
name = "VSSIO"
level = "0"
signoff = "0"

[[port]]
name = "DM[0]"
direction = "input"
power = "VCCD"
ground = "VSSD"

[[port]]
name = "ENABLE_H"
direction = "input"
power = "VDDIO"
ground = "VSSIO"

[[port]]
name = "IN"
direction = "output"
power = "VCCHIB"
ground = "VSSD"
signoff = "open"

[[port]]
name = "OE_N"
direction = "input"
power = "VCCHIB"
ground = "VSSD"
signoff = "free"

[[port]]
name = "OUT"
direction = "input"
power = "VCCHIB"
signoff = "free"

[[port]]
name = "PAD"
direction = "inout"
power = "VDDIO"
ground = "VSSIO"
signoff = "free"

[[port]]
name = "SLOW"
direction = "input"
power = "VCCD"
ground = "VSSD"

[[substitution]]
subckt = "small_pad_clamp"
instance = "XI1"
from = "sky130_fd_pr__esd_nfet_g5v0d10v5"
to = "sky130_fd_pr__nfet_g5v0d10v5"
reason = "no bin covers the clamp"

[[enable]]
pin = "ENABLE_H"
level = "VDDIO"

[[mode]]
name = "push_pull"
extra_window_ns = 0

[[mode.pin]]
pin = "DM[0]"
level = "VSSD"

[[mode.pin]]
pin = "SLOW"
level = "VSSD"

[[mode.arc]]
kind = "data"
related_pin = "OUT"
pin = "PAD"
held = [{pin = "OE_N", level = "VSSD"}]
timing_type = "combinational"
timing_sense = "positive_unate"
deck = "decks/data_to_pad.sp"

[[mode.arc]]
kind = "enable"
related_pin = "OE_N"
pin = "PAD"
timing_type = "three_state_enable"
timing_sense = "negative_unate"
deck = "decks/enable.sp"

[[mode]]
name = "push_pull_slow"
extra_window_ns = 40

[[mode.pin]]
pin = "DM[0]"
level = "VSSD"

[[mode.pin]]
pin = "SLOW"
level = "VCCD"

[[mode.arc]]
kind = "data"
related_pin = "OUT"
pin = "PAD"
held = [{pin = "OE_N", level = "VSSD"}]
timing_type = "combinational"
timing_sense = "positive_unate"
deck = "decks/data_to_pad.sp"

[grid.ci]
transitions = [0.01, 0.75]
loads = [0.9, 1.2, 2.5]
