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

# --------------------------------------------------------------------------
#  Short-gate strip
# --------------------------------------------------------------------------
# strip cannot contact a gate shorter than 0.33 um, so fingers of one gate
# net under that length are joined by a poly bar above the diffusion,
# contacted at every finger and bused from every other one. Tokens name
# the source/drain columns; a gate of the given length lies between each
# two. Buses and rails follow strip.
proc comb {name kind x0 y0 w length tokens gnet snets rails} {
    global KIND PITCH bus strips
    lassign $KIND($kind) gate diff cont
    set ns [llength $snets]
    set gbus  [expr {$y0 + $w + 1.0}]
    set srail [expr {$y0 - 0.6 - ($ns - 1) * $PITCH - 0.9}]
    dict set strips $name [dict create grail [expr {$gbus + 0.9}] srail $srail]
    set bus($name,g,$gnet) [list $gbus {}]
    for {set i 0} {$i < $ns} {incr i} {
        set bus($name,s,[lindex $snets $i]) [list [expr {$y0 - 0.6 - $i * $PITCH}] {}]
    }

    set x $x0
    set centres {}
    set count [llength $tokens]
    for {set i 0} {$i < $count} {incr i} {
        set net [lindex $tokens $i]
        set xc [expr {$x + 0.145}]
        r li    [expr {$xc - 0.085}] [expr {$y0 - 0.02}] [expr {$xc + 0.085}] [expr {$y0 + $w + 0.02}]
        r $cont [expr {$xc - 0.085}] [expr {$y0 + 0.06}] [expr {$xc + 0.085}] [expr {$y0 + $w - 0.06}]
        r viali [expr {$xc - 0.085}] [expr {$y0 + 0.06}] [expr {$xc + 0.085}] [expr {$y0 + $w - 0.06}]
        r m1    [expr {$xc - 0.115}] $y0 [expr {$xc + 0.115}] [expr {$y0 + $w}]
        if {[lsearch $rails $net] >= 0} {
            vwire m1 $xc [expr {$y0 + $w}] $srail 0.26
        } else {
            set target [lindex $bus($name,s,$net) 0]
            vwire m1 $xc [expr {$y0 + $w}] $target 0.26
            via1 $xc $target
            lset bus($name,s,$net) 1 [concat [lindex $bus($name,s,$net) 1] $xc]
        }
        set x [expr {$x + 0.29}]
        if {$i == $count - 1} { break }
        set x2 [expr {$x + $length}]
        r poly $x [expr {$y0 - 0.13}] $x2 [expr {$y0 + $w + 0.55}]
        r $gate $x $y0 $x2 [expr {$y0 + $w}]
        lappend centres [expr {($x + $x2) / 2.0}]
        set x $x2
    }
    r $diff $x0 $y0 $x [expr {$y0 + $w}]

    # poly bar, its contacts and the met1 bar over them
    set first [lindex $centres 0]
    set last  [lindex $centres end]
    set half  [expr {$length / 2.0}]
    r poly [expr {$first - $half - 0.1}] [expr {$y0 + $w + 0.2}] [expr {$last + $half + 0.1}] [expr {$y0 + $w + 0.55}]
    r li   [expr {$first - 0.165}] [expr {$y0 + $w + 0.25}] [expr {$last + 0.165}] [expr {$y0 + $w + 0.5}]
    r m1   [expr {$first - 0.145}] [expr {$y0 + $w + 0.22}] [expr {$last + 0.145}] [expr {$y0 + $w + 0.53}]
    set k 0
    foreach xc $centres {
        r pc    [expr {$xc - 0.085}] [expr {$y0 + $w + 0.29}] [expr {$xc + 0.085}] [expr {$y0 + $w + 0.46}]
        r viali [expr {$xc - 0.085}] [expr {$y0 + $w + 0.29}] [expr {$xc + 0.085}] [expr {$y0 + $w + 0.46}]
        if {$k % 2 == 0} {
            vwire m1 $xc [expr {$y0 + $w + 0.3}] $gbus 0.26
            via1 $xc $gbus
            lset bus($name,g,$gnet) 1 [concat [lindex $bus($name,g,$gnet) 1] $xc]
        }
        incr k
    }
    dict set strips $name left $x0
    dict set strips $name right $x
    return $x
}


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

select top cell
file mkdir $outdir
gds write $outdir/$top.gds
