# trim_ctrl slack at one corner

# Load the routed block
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)

set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set sta_recovery_removal_checks_enabled 1

# Write the reports
set report $::env(TIMING_REPORT)
report_parasitic_annotation -report_unannotated > $report
check_setup -verbose -unconstrained_endpoints >> $report
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 >> $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

# Read the worst slacks
# Recovery and removal checks count as setup and hold.
set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    puts stderr "no constrained path at $::env(TIMING_CORNER)"
    exit 1
  }
}

# Count the cells without fill
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {![[$inst getMaster] isFiller]} {
    incr cells
  }
}

# Write the figures
# Slacks are rounded down, so that a slack just under zero never prints as zero.
set figures [open $::env(TIMING_FIGURES) w]
puts $figures [format "setup %.4f" [expr {floor($setup * 1e4) / 1e4}]]
puts $figures [format "hold %.4f" [expr {floor($hold * 1e4) / 1e4}]]
puts $figures "cells $cells"
close $figures
