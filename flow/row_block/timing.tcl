set block build/block

define_corners tt ss
read_liberty -corner tt lib/cisla_tt_1p20V_25C.lib
read_liberty -corner ss lib/cisla_ss_1p08V_125C.lib
read_verilog $block/6_final.v
link_design row_block
read_sdc $block/6_final.sdc

# One extraction serves both corners: the rules hold a single nominal process
read_spef $block/6_final.spef
with_output_to_variable annotation { report_parasitic_annotation }
puts $annotation
if { ![regexp {Found 0 unannotated drivers.*Found 0 partially unannotated drivers} $annotation] } {
  error "the SPEF leaves drivers without parasitics"
}

# PATHS
foreach corner {tt ss} {
  puts "\nCORNER $corner"
  report_checks -corner $corner -path_delay max -fields {slew cap} -digits 3
  report_checks -corner $corner -path_delay min -digits 3
  report_check_types -corner $corner -max_slew -max_capacitance -violators
}

# SUMMARY
puts "\ncorner  worst_arrival_ns  worst_setup_slack_ns  worst_hold_slack_ns"
foreach corner {tt ss} {
  set end [lindex [get_property [find_timing_paths -corner $corner -path_delay max] points] end]
  puts [format "%-6s  %16.3f  %20.3f  %19.3f" $corner [get_property $end arrival] \
    [worst_slack -corner $corner -max] [worst_slack -corner $corner -min]]
}
