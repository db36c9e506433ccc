# Sequencer constraints
set period 25.0
create_clock -name clk -period $period [get_ports clk]

# Ideal clock until the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]

# Ports
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The system changes every input on the falling clock edge, as the unit benches do.
set_input_delay -clock clk -clock_fall -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -clock_fall -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Clock gates of the table and the row
# Synthesis merges each AND gate with the reset term into one complex cell
# (a21boi), on which OpenSTA infers no clock gating check. Each enable pin gets
# an explicit data check against the gate's clock pin instead: settled before
# the rising edge and held until after the falling edge. A data check is a
# zero-cycle check, so the multicycle pair moves setup to the next rising edge
# and hold to the falling edge that opened the latch. OpenSTA warns that the
# enable pins are not endpoints, and applies the pair to their data checks all
# the same.
proc gate_enable_pins {net} {
  set driver [get_pins -of_objects [get_nets $net] -filter "direction == output"]
  if {[llength $driver] != 1} {
    error "no single driver of the gated clock $net"
  }
  set clock_pins {}
  set enable_pins {}
  foreach pin [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction == input"] {
    if {[llength [get_property $pin clocks]] > 0} {
      lappend clock_pins $pin
    } else {
      lappend enable_pins $pin
    }
  }
  if {[llength $clock_pins] != 1 || [llength $enable_pins] == 0} {
    error "the gate of $net has no single clock pin and enable"
  }
  return [list [lindex $clock_pins 0] $enable_pins]
}

foreach net {table_clock row_clock} {
  lassign [gate_enable_pins $net] clock_pin enable_pins
  foreach enable $enable_pins {
    set_data_check -rise_from $clock_pin -to $enable -setup 0.0
    set_data_check -fall_from $clock_pin -to $enable -hold 0.0
  }
  set_multicycle_path -setup 1 -to $enable_pins
  set_multicycle_path -hold -1 -to $enable_pins
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
