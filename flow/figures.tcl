#==================================================================================================
# figures.tcl  slack and antenna count of the routed controller
#==================================================================================================
# One corner an OpenROAD run, as sign-off times it, so no corner's latency leaks into another's.
foreach lib $::env(LIB_FILES) { read_liberty $lib }
read_db $::env(RESULTS_DIR)/6_final.odb

set ::clock_tree_built 1
source $::env(EUPTRIM_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

#---- slack
# A constraint that failed to load leaves a slack of 1e30, which must not pass as a figure.
set scene [lindex [sta::scenes] 0]
set setup [expr {[sta::worst_slack_scene $scene max] * 1e9}]
set hold  [expr {[sta::worst_slack_scene $scene min] * 1e9}]
set period [get_property [get_clocks clk] period]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) >= $period} {
    error "slack $slack ns is no path's"
  }
}
puts [format "slack %s setup_ns %.4f hold_ns %.4f" $::env(CORNER) $setup $hold]

report_checks -path_delay min_max -digits 4 -format full_clock_expanded \
  > $::env(REPORTS_DIR)/$::env(CORNER)_paths.rpt
report_checks -path_delay max -group_path_count 20 -endpoint_path_count 1 -digits 4 \
  > $::env(REPORTS_DIR)/$::env(CORNER)_setup.rpt
report_checks -path_delay min -group_path_count 20 -endpoint_path_count 1 -digits 4 \
  > $::env(REPORTS_DIR)/$::env(CORNER)_hold.rpt

#---- antenna rule on the routed wires
puts [format "antenna_nets %d" [check_antennas]]
