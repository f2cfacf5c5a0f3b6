# ------------------------------------------------------------------------------------------
# report.tcl
# Routed slack at one library corner
# ------------------------------------------------------------------------------------------

# Design and one corner
read_db $::env(REPORT_ODB)
foreach lib $::env(REPORT_LIBERTY) {
  read_liberty $lib
}
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(REPORT_SPEF)

# Constraints
# check_setup prints nothing when every port and register is constrained.
check_setup -verbose

# Slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4

# Size and route markers
report_design_area
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  if { ![[$inst getMaster] isFiller] } {
    incr cells
  }
}
puts "cells $cells"
set category [$block findMarkerCategory DRC]
if { $category ne "NULL" } {
  puts "route markers [$category getMarkerCount]"
}
