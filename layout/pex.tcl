# ==========================================================================
#  pex.tcl  --  the project's own extraction of a drawn cell
# ==========================================================================
# Run by make (mk/layout.mk) as
#   CELL=gm_lin_n GDS=... SCHEMATIC=... PEX_OUT=... magic -dnull -noconsole pex.tcl
#
# Magic extracts the cell with every wiring capacitance (no threshold), and
# ext2spice merges devices that share all four nets and their sizes into one
# instance with M, as a finger array is simulated. The drawn units are split
# into 10 um fingers and the arrays carry dummies, so a gm_lin extracts to
# about 280 transistors, of which this leaves 40; ngspice then runs the
# filter about four times faster, with the same nets and capacitances.
# Ports take the order of the cell's LVS schematic, and the probe labels
# that the layout script draws name the inner nets that benches read.

set cell      $env(CELL)
set gds       $env(GDS)
set schematic $env(SCHEMATIC)
set out       $env(PEX_OUT)

# the port order of the schematic's .subckt line
set ports {}
set f [open $schematic]
foreach line [split [read $f] "\n"] {
    if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
        set ports [lrange $line 2 end]
    }
}
close $f
if {[llength $ports] == 0} { error "no .subckt $cell in $schematic" }

gds read $gds
load $cell
select top cell
set index 1
foreach port $ports {
    if {[catch {findlabel $port}]} { error "no label $port in $gds" }
    port make $index
    incr index
}

set work [file rootname $out]_ext
file mkdir $work
extract path $work
extract all

ext2spice format ngspice
ext2spice scale off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -p $work -o $out

# A merged transistor keeps its mismatch of one finger unless the kit's
# mult parameter, which scales only the mismatch terms (sqrt(l*w*mult)),
# carries the count too: M alone would give 16 fingers one draw.
set f [open $out]
set text [read $f]
close $f
set lines {}
foreach line [split $text "\n"] {
    if {[regexp {sky130_fd_pr__[np]fet_\S+ .* M=(\d+)$} $line -> count]} {
        append line " mult=$count"
    }
    lappend lines $line
}
set f [open $out w]
puts -nonewline $f [join $lines "\n"]
close $f
