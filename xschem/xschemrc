# ------------------------------------------------------------
# xschemrc  project rc: kit symbols, then leaf cells
# ------------------------------------------------------------

# Kit setup
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "xschemrc: PDK_ROOT is not set"
  exit 1
}
set PDK sky130A
source $env(PDK_ROOT)/$PDK/libs.tech/xschem/xschemrc

# Project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Batch netlisting
unset -nocomplain bespice_listen_port
set undo_type memory
set netlist_type spice
