# Register bank fanout check

# Run from the project's root: sta -no_init -no_splash -exit block/fanout.tcl
set liberty $::env(FANOUT_LIBERTY)
set netlist $::env(FANOUT_NETLIST)

read_liberty $liberty
read_verilog $netlist
link_design -no_black_boxes bank

# Stop on a cell that no Liberty holds, because link_design only warns of it
if {![sta::network_is_linked]} {
  puts "Error: $netlist does not link against $liberty"
  exit 1
}

# Give the bank's inputs no D pins to write, so that only a cell can drive one
set_max_fanout 0 [all_inputs]

# Report every violator between two marks, because an empty report prints nothing
puts "fanout: violators of $liberty"
report_check_types -max_fanout -violators -no_line_splits
puts "fanout: end"
