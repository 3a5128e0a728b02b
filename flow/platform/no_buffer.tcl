# BUFFER-LESS LIBRARY
# The row library has no buffer, and both repair_design and clock_tree_synthesis stop on that before looking at
# the design. The resize step keeps the netlist and reports violators instead, and CTS is skipped when no clock
# has a source pin. A block with a real clock still reaches CTS and fails there.
proc repair_design_helper { } {
  puts "No buffer in the library: repair_design skipped"
  report_check_types -max_slew -max_capacitance -max_fanout -violators
}

if { [info commands cts_with_buffers] == "" } {
  rename clock_tree_synthesis cts_with_buffers
}

proc clock_tree_synthesis { args } {
  foreach clock [all_clocks] {
    if { [llength [get_property $clock sources]] > 0 } {
      return [cts_with_buffers {*}$args]
    }
  }
  puts "No clock has a source pin: clock_tree_synthesis skipped"
}
