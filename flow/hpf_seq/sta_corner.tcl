# ============================================================================
# sta_corner.tcl  Routed sequencer slack at one corner
# ============================================================================

# ----------------------------------------------------------------------------
# Design and parasitics
# ----------------------------------------------------------------------------
read_liberty $::env(STA_LIBERTY)
read_db      $::env(STA_ODB)
read_sdc     $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(STA_SPEF)

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
set min_max $::env(STA_CHECK)

report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay $min_max -group_path_count 5 -format full_clock_expanded -digits 4

# ----------------------------------------------------------------------------
# Worst slack
# ----------------------------------------------------------------------------
# A design with no timed path reports an infinite slack, so no figure is
# written then and the caller fails on the missing file.
set slack [sta::worst_slack -$min_max]
if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
  puts stderr "no $min_max path was timed"
  exit 1
}

set figures [open $::env(STA_FIGURES) w]
puts $figures [format "%.4f" $slack]
close $figures
