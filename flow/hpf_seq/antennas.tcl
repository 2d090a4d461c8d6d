# ============================================================================
# antennas.tcl  Antenna violations of the routed sequencer
# ============================================================================

read_db $::env(STA_ODB)

set violations [check_antennas]

set figures [open $::env(STA_FIGURES) w]
puts $figures $violations
close $figures
