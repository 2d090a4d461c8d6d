# ==========================================================================
#  hold_sw.tcl  --  Magic layout of hold_sw
# ==========================================================================
# LAYOUT_OUT picks the folder of the GDS. Units are um. met1 runs
# vertically inside a strip, met2 carries the buses, met3 the risers.

set outdir [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
set top    hold_sw

drc off
snap internal
load $top

source [file join [file dirname [info script]] draw.tcl]

# ==========================================================================
#  Switches
# ==========================================================================
# X and Y switches mirrored about the middle VMH column, nfets below and
# pfets above, so both nodes see the same devices and the same wiring.
set sx0   3.7
set nrail 0.0
set ny0   [expr {$nrail + [reach 3]}]
set sright [comb ns nlvt $sx0 $ny0 5.0 0.15 {vmh x vmh x vmh y vmh y vmh} hold {x y vmh} {}]
set ntop  [strip_get ns grail]

set prail [expr {$ntop + 1.5}]
set py0   [expr {$prail + [reach 3]}]
set ptokens {vmh}
foreach net {x vmh x vmh y vmh y vmh} { lappend ptokens 0.35/holdb $net }
strip ps plvt $sx0 $py0 5.0 $ptokens {holdb} {x y vmh} {}
set ptop  [strip_get ps grail]

# ==========================================================================
#  Inverter
# ==========================================================================
set ix0 [expr {$sright + 3.0}]
set iright [comb ni n $ix0 [expr {$nrail + [reach 1]}] 1.0 0.15 {vss holdb} hold {holdb} {vss}]
strip pi p $ix0 [expr {$prail + [reach 1]}] 2.0 {vdd 0.35/hold holdb} {hold} {holdb} {vdd}

# ==========================================================================
#  Risers, taps and wells
# ==========================================================================
set xleft 0.0
riser 1.6 {ns,s,vmh ps,s,vmh}
riser 2.6 {ns,s,x ps,s,x}
riser [expr {$sright + 1.0}] {ns,s,y ps,s,y}
set xhold  [expr {$iright + 1.5}]
set xholdb [expr {$iright + 2.5}]
riser $xhold  {ns,g,hold ni,g,hold pi,g,hold}
riser $xholdb {ni,s,holdb pi,s,holdb ps,g,holdb}
set xright [expr {$xholdb + 1.5}]

tapbar p $xleft [expr {$nrail - 0.225}] $xright [expr {$nrail + 0.225}]
tapbar p $xleft [expr {$ntop - 0.225}] $xright [expr {$ntop + 0.225}]
tapbar p $xleft [expr {$nrail - 0.225}] [expr {$xleft + 0.45}] [expr {$ntop + 0.225}]
tapbar p [expr {$xright - 0.45}] [expr {$nrail - 0.225}] $xright [expr {$ntop + 0.225}]
ring n $xleft [expr {$prail - 0.225}] $xright [expr {$ptop + 0.225}]
r nwell [expr {$xleft - 0.2}] [expr {$prail - 0.425}] [expr {$xright + 0.2}] [expr {$ptop + 0.425}]

# ==========================================================================
#  Ports
# ==========================================================================
pin vss  m1 [expr {$xleft + 0.225}] [expr {$nrail + 3.0}]
pin vdd  m1 [expr {$xleft + 0.225}] [expr {$prail + 3.0}]
pin vmh  m3 1.6 [on_riser 1.6]
pin x    m3 2.6 [on_riser 2.6]
pin y    m3 [expr {$sright + 1.0}] [on_riser [expr {$sright + 1.0}]]
pin hold m3 $xhold [on_riser $xhold]

# probe label on the inverter output, text only
box values [u $xholdb] [u [on_riser $xholdb]] [u $xholdb] [u [on_riser $xholdb]]
label holdb c m3

buses
shorts
finish
