# OpenSTA read check

# Set liberty_files and sdf_files to lists of paths, then source this file in `sta -no_init`. It reads every
# Liberty, links pad_ring.v from this folder, reads every SDF onto it and reports the annotated delays and checks.
# Each step first prints a line that begins with "read_all:", and src/sta/read_all.cpp requires those lines in
# this order.

set read_all_folder [file dirname [file normalize [info script]]]

# Refuse a run with nothing to read
foreach list_name {liberty_files sdf_files} {
  if {![info exists $list_name] || [llength [set $list_name]] == 0} {
    error "read_all.tcl needs $list_name, a list of one path or more"
  }
}

# Read the libraries
foreach liberty_file $liberty_files {
  puts "read_all: liberty $liberty_file"
  read_liberty $liberty_file
}

# Link the pad ring
set pad_ring_netlist [file join $read_all_folder pad_ring.v]
puts "read_all: verilog $pad_ring_netlist"
read_verilog $pad_ring_netlist
puts "read_all: link pad_ring"
link_design pad_ring

# Annotate the ring
foreach sdf_file $sdf_files {
  puts "read_all: sdf $sdf_file"
  read_sdf $sdf_file
}

# Report what was annotated
puts "read_all: section annotated_delay"
report_annotated_delay -report_annotated
puts "read_all: section annotated_check"
report_annotated_check -report_annotated
puts "read_all: done"
