# OpenSTA load on PAD

# Set liberty_file, pad_load and out_transition, then source this file in `sta -no_init`. It reads the Liberty,
# links pad_ring.v from this folder, puts pad_load pF on the net pad, drives port out with out_transition ns and
# reports OpenSTA's delay calculation from gpiov2/OUT to gpiov2/PAD. Each step first prints a line that begins
# with "total_load:", and src/sta/total_load.cpp requires the section and done lines.

set total_load_folder [file dirname [file normalize [info script]]]

# Refuse a run with a value left out
foreach name {liberty_file pad_load out_transition} {
  if {![info exists $name]} {
    error "total_load.tcl needs $name"
  }
}

# Read the library and link the pad ring
puts "total_load: liberty $liberty_file"
read_liberty $liberty_file
set pad_ring_netlist [file join $total_load_folder pad_ring.v]
puts "total_load: verilog $pad_ring_netlist"
read_verilog $pad_ring_netlist
puts "total_load: link pad_ring"
link_design pad_ring

# Load PAD and drive OUT
puts "total_load: set_load $pad_load on net pad, input transition $out_transition on port out"
set_load $pad_load [get_nets pad]
set_input_transition $out_transition [get_ports out]

# Report the delay calculation with 4 digits, as the review read it
puts "total_load: section report_dcalc"
report_dcalc -from [get_pins gpiov2/OUT] -to [get_pins gpiov2/PAD] -digits 4
puts "total_load: done"
