# LOAD
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(TIMING_SDC)
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}
set_propagated_clock [all_clocks]

# SLACK
# A corner with no timed path reads as a huge slack, which counts as a failure.
proc worst_of_corners { min_max } {
  set worst ""
  foreach corner $::env(CORNERS) {
    set slack [sta::worst_slack $min_max -corner $corner]
    if { abs($slack) > 1e6 } {
      error "no timed path at the $corner corner"
    }
    puts "$corner [string trimleft $min_max -] slack $slack ns"
    if { $worst eq "" || $slack < $worst } {
      set worst $slack
    }
  }
  return $worst
}
set setup_slack [worst_of_corners -max]
set hold_slack [worst_of_corners -min]

# VIOLATIONS
set drc_report $::env(REPORTS_DIR)/5_route_drc.rpt
if { ![file exists $drc_report] } {
  error "missing $drc_report"
}
set file [open $drc_report]
set drc_count [regexp -all -line {^\s*violation type:} [read $file]]
close $file

set antenna_count [check_antennas]

set unrouted_count 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins > 1 && [$net getWire] eq "NULL" } {
    incr unrouted_count
  }
}
puts "routing drc $drc_count, antenna $antenna_count, unrouted $unrouted_count"

# FIGURES
puts [format "setup_slack_ns = %.4f" $setup_slack]
puts [format "hold_slack_ns = %.4f" $hold_slack]
puts "violations = [expr { $drc_count + $antenna_count + $unrouted_count }]"
