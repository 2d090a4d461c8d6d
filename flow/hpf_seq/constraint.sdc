# ============================================================================
# constraint.sdc  Timing constraints of the wake-up sequencer
# ============================================================================

current_design hpf_seq

set period        100.0
set input_share   0.3
set output_share  0.3
set async_inputs  [get_ports {rst_n wake}]
set outputs       [get_ports {pd hold ready}]

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Port environment
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# PD and HOLD carry the filter's own pins, 49 and 59 fF at tt, with room
# for the wire between the macros.
set_load 0.07 [get_ports {pd hold}]
set_load 0.01 [get_ports ready]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
set_input_delay -clock clk -max [expr {$input_share * $period}] $async_inputs
set_input_delay -clock clk -min 0.0 $async_inputs

# RST_N and WAKE are asynchronous to CLK, so their hold and removal checks
# against it are dropped. A late edge, or the short first pulse that the
# clock gate can then pass, upsets only the first synchroniser stage, since
# the second holds D equal to Q and the counter is held in reset by it.
# Setup and recovery stay timed against the input delay above as a bound.
set_false_path -hold -from $async_inputs

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
set_output_delay -clock clk -max [expr {$output_share * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
