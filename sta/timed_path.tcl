# OpenSTA timed path through the pad

# Set buffer_liberty, liberty_file, board_loads and input_transition, then source this file in `sta -no_init`.
# It links timed_path.v from this folder, where a sky130_fd_sc_hd buffer drives OUT and PAD drives port pad,
# and reports the path from core_in to pad for each board load and each edge of core_in. Each step first
# prints a line that begins with "timed_path:", and src/sta/timed_path.cpp requires every section.

set timed_path_folder [file dirname [file normalize [info script]]]

# Refuse a run with a value left out
foreach name {buffer_liberty liberty_file board_loads input_transition} {
  if {![info exists $name]} {
    error "timed_path.tcl needs $name"
  }
}

# Read both libraries and link the path
puts "timed_path: liberty $buffer_liberty"
read_liberty $buffer_liberty
puts "timed_path: liberty $liberty_file"
read_liberty $liberty_file
set timed_path_netlist [file join $timed_path_folder timed_path.v]
puts "timed_path: verilog $timed_path_netlist"
read_verilog $timed_path_netlist
puts "timed_path: link timed_path"
link_design timed_path

# Constrain the ports to a virtual clock, so that the path is timed from core_in at 0
create_clock -name virtual -period 1000
set_input_delay 0 -clock virtual [get_ports core_in]
set_output_delay 0 -clock virtual [get_ports pad]
set_input_transition $input_transition [get_ports core_in]

# Report each board load and edge
foreach board_load $board_loads {
  set_load $board_load [get_nets pad]
  foreach edge {rise fall} {
    puts "timed_path: section $edge $board_load"
    report_checks -path_delay max -${edge}_from [get_ports core_in] -to [get_ports pad] \
      -fields {slew cap} -digits 4
  }
}
puts "timed_path: done"
