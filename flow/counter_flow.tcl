#!/usr/bin/env tclsh

proc fail {message} {
  puts stderr "counter_flow: $message"
  exit 1
}

proc note {message} {
  puts stderr "counter_flow: $message"
}

# A report's text, which must exist
proc read_report {path} {
  if {![file readable $path]} {
    fail "missing report $path"
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

# One integer metric of an ORFS JSON report, whose keys are flat and unique
proc json_count {path key} {
  set text [read_report $path]
  if {![regexp "\"$key\": *(-?\[0-9\]+)\[,\n\r \}\]" $text -> value]} {
    fail "no integer '$key' in $path"
  }
  return $value
}

# One "name = value" figure from a tool's log
proc log_figure {path name} {
  set text [read_report $path]
  if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
    fail "no number '$name' in $path"
  }
  return $value
}

# SET-UP
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
foreach name {FLOW_HOME PDK_ROOT} {
  if {![info exists env($name)] || ![file isdirectory $env($name)]} {
    fail "$name is not set to a folder"
  }
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
  set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
  set work [file join $root build flow]
}
set design goolic_counter
set platform ihp-sg13g2
set results [file join $work results $platform $design base]
set logs [file join $work logs $platform $design base]
set lib_dir [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set corners [list \
  slow [file join $lib_dir sg13g2_stdcell_slow_1p08V_125C.lib] \
  fast [file join $lib_dir sg13g2_stdcell_fast_1p32V_m40C.lib]]

# FLOW
# Every run starts from an empty folder, so no stage is taken over from an older run.
file delete -force $work
file mkdir $work
set start [clock seconds]
set make_log [file join $work make.log]
note "flow into $work"
if {[catch {exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/config.mk \
    WORK_HOME=$work >& $make_log} message]} {
  fail "the flow failed ([lindex [split $message \n] 0]), see $make_log"
}
note "flow done in [expr {[clock seconds] - $start}] s"
foreach file {6_final.odb 6_final.spef 6_final.gds} {
  if {![file readable [file join $results $file]]} {
    fail "the flow left no $file"
  }
}

# TIMING
# Each corner in a session of its own, from the committed SDC and the final extraction.
set env(COUNTER_ODB) [file join $results 6_final.odb]
set env(COUNTER_SPEF) [file join $results 6_final.spef]
set env(COUNTER_SDC) [file join $root flow constraint.sdc]
set sta_figures {setup_slack_ns hold_slack_ns slew_violations capacitance_violations
  fanout_violations constraint_issues}
foreach {corner lib} $corners {
  set env(COUNTER_LIB) $lib
  set sta_log [file join $work sta_$corner.log]
  if {[catch {exec openroad -threads 1 -exit -no_init [file join $root flow counter_sta.tcl] \
      >& $sta_log} message]} {
    fail "timing at $corner failed, see $sta_log"
  }
  foreach name $sta_figures {
    set sta($corner,$name) [log_figure $sta_log $name]
  }
}

# LAYOUT RULES
# The platform's own deck on the final GDS. Density rules are left out: they bind the
# chip after its fill, never a bare block.
set drc_log [file join $work drc.log]
if {[catch {exec klayout -zz -rd in_gds=[file join $results 6_final.gds] \
    -rd report_file=[file join $work drc.lyrdb] -rd densityRules=false -rd threads=1 \
    -r [file join $env(FLOW_HOME) platforms $platform drc sg13g2_minimal.lydrc] \
    >& $drc_log} message]} {
  fail "layout DRC failed, see $drc_log"
}
if {![regexp -line {^Number of DRC errors: ([0-9]+)$} [read_report $drc_log] -> layout_drc]} {
  fail "no DRC error count in $drc_log"
}

# FLOW REPORTS
set route_json [file join $logs 5_2_route.json]
set fill_json [file join $logs 5_3_fillcell.json]
set final_json [file join $logs 6_report.json]
set count(route_drc) [json_count $route_json detailedroute__route__drc_errors]
set count(antenna_net) [json_count $route_json detailedroute__antenna__violating__nets]
set count(antenna_pin) [json_count $route_json detailedroute__antenna__violating__pins]
set count(placement) [json_count $fill_json design__violations]
set count(layout_drc) $layout_drc
foreach {name key} {
  final_slew max_slew
  final_capacitance max_cap
  final_fanout max_fanout
  final_setup setup_violation_count
  final_hold hold_violation_count
} {
  set count($name) [json_count $final_json finish__timing__drv__$key]
}
foreach {corner lib} $corners {
  foreach name {slew capacitance fanout} {
    set count(${name}_$corner) $sta($corner,${name}_violations)
  }
  set count(constraint_$corner) $sta($corner,constraint_issues)
}

# FIGURES
set worst {}
foreach {corner lib} $corners {
  foreach check {setup hold} {
    set slack $sta($corner,${check}_slack_ns)
    puts "${check}_slack_${corner}_ns = $slack"
    if {$worst eq "" || $slack < $worst} {
      set worst $slack
    }
  }
}
puts "worst_slack_ns = $worst"

set violations 0
foreach name [lsort [array names count]] {
  puts "${name}_violations = $count($name)"
  incr violations $count($name)
}
puts "violations = $violations"

puts "cells = [json_count $final_json finish__design__instance__count__stdcell]"
if {![regexp {"finish__design__instance__area__stdcell": *([0-9.eE+-]+)} \
    [read_report $final_json] -> area]} {
  fail "no cell area in $final_json"
}
puts [format "cell_area_um2 = %.1f" $area]
