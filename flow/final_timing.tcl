foreach name {ODB LIB RC_RULES SDC SPEF REPORT} {
  if { ![info exists ::env($name)] } {
    puts stderr "final_timing: $name is not set"
    exit 1
  }
}
foreach name {ODB LIB RC_RULES SDC} {
  if { ![file readable $::env($name)] } {
    puts stderr "final_timing: cannot read $::env($name)"
    exit 1
  }
}

# DESIGN AND CORNER
read_db $::env(ODB)
read_liberty $::env(LIB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PARASITICS
# Extracted afresh from the routed wires with this corner's rules, then read
# back from SPEF so that every routed net is annotated.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RC_RULES)
write_spef $::env(SPEF)
read_spef $::env(SPEF)

# ANNOTATION
# Open outputs of tie cells, half adders and the tree's dummy load are listed
# too. Only a driver whose net reaches another pin counts.
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set unannotated 0
foreach line [split $annotation "\n"] {
  if { [regexp {^Found ([0-9]+) partially unannotated} $line -> count] } {
    incr unannotated $count
  } elseif { [regexp {^ (\S+)$} $line -> name] } {
    set pin [get_pins -quiet $name]
    if { $pin eq "" } {
      incr unannotated
      continue
    }
    set net [$pin net]
    if { $net ne "NULL" && [llength [get_pins -quiet -of_objects $net]] > 1 } {
      incr unannotated
    }
  }
}

# REPORTS
set report [open $::env(REPORT) w]
puts $report $annotation
close $report
sta::redirect_file_append_begin $::env(REPORT)
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap}
sta::redirect_file_end

puts "unannotated_nets = $unannotated"
puts "endpoints = [sta::endpoint_count]"
puts "setup_slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack = [sta::format_time [sta::worst_slack_cmd min] 4]"
