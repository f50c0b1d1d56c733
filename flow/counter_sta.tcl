foreach name {COUNTER_LIB COUNTER_ODB COUNTER_SPEF COUNTER_SDC} {
  if { ![info exists ::env($name)] || ![file readable $::env($name)] } {
    puts stderr "counter_sta: $name is not set or not readable"
    exit 1
  }
}

# LOAD
read_liberty $::env(COUNTER_LIB)
read_db $::env(COUNTER_ODB)
read_sdc $::env(COUNTER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(COUNTER_SPEF)
sta::set_recovery_removal_checks_enabled 1

# CONSTRAINT CHECKS
# Inputs without delay, unclocked or unconstrained endpoints, loops, clock clashes
set setup_issues 0
foreach issue [sta::check_timing_cmd 1 1 1 1 1 1 1] {
  puts "check_setup: [lindex $issue 0]"
  foreach object [lrange $issue 1 end] {
    puts "  $object"
    incr setup_issues
  }
}

# PATHS
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
# A check with no path at all reports an infinite slack, which must not pass.
foreach {check min_max} {setup -max hold -min} {
  set slack [worst_slack $min_max]
  if { abs($slack) >= 1e29 } {
    puts stderr "counter_sta: no $check path is timed"
    exit 1
  }
  puts [format "%s_slack_ns = %.4f" $check $slack]
}
puts "setup_violations = [sta::endpoint_violation_count max]"
puts "hold_violations = [sta::endpoint_violation_count min]"
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"
puts "constraint_issues = $setup_issues"
