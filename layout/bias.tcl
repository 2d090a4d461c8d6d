# ==========================================================================
#  bias.tcl  --  Magic layout of the tail mirror and buffer bias
# ==========================================================================
# Units are um. met1 runs vertically inside a strip, met2 carries the
# buses and met3 the risers. Row A holds Msw and Md, row B the gating
# devices and Mf, and Rf stands on the right.

set outdir [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
set top    bias

drc off
snap internal
load $top

source [file join [file dirname [info script]] draw.tcl]

# --------------------------------------------------------------------------
#  Short-gate strips
# --------------------------------------------------------------------------
# A gate under 0.33 um cannot hold its own contact, so comb_slots joins
# every gate of the strip (one net) with a poly bar above the diffusion and
# contacts the bar. Tokens are source/drain nets only, with a gate between
# each pair. A bus named - keeps its slot empty, as in strip, which comb
# of draw.tcl does not allow.
proc comb_slots {name kind x0 y0 w length gate tokens snets rails} {
    global KIND PITCH bus strips
    lassign $KIND($kind) device diff cont
    set gy    [expr {$y0 + $w + 1.0}]
    set srail [expr {$y0 - [reach [llength $snets]]}]
    dict set strips $name [dict create grail [expr {$y0 + $w + 1.9}] srail $srail]
    set bus($name,g,$gate) [list $gy {}]
    for {set i 0} {$i < [llength $snets]} {incr i} {
        set net [lindex $snets $i]
        if {$net ne "-"} { set bus($name,s,$net) [list [expr {$y0 - 0.6 - $i * $PITCH}] {}] }
    }

    set x $x0
    set gates {}
    foreach net $tokens {
        if {$x > $x0} {
            r poly $x [expr {$y0 - 0.13}] [expr {$x + $length}] [expr {$y0 + $w + 0.5}]
            r $device $x $y0 [expr {$x + $length}] [expr {$y0 + $w}]
            lappend gates [expr {$x + $length / 2.0}]
            set x [expr {$x + $length}]
        }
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
    }
    r $diff $x0 $y0 $x [expr {$y0 + $w}]

    # poly bar, its contacts and every other gate up to the bus
    set half [expr {$length / 2.0 + 0.1}]
    set x1 [expr {[lindex $gates 0] - $half}]
    set x2 [expr {[lindex $gates end] + $half}]
    r poly $x1 [expr {$y0 + $w + 0.13}] $x2 [expr {$y0 + $w + 0.5}]
    r li   $x1 [expr {$y0 + $w + 0.23}] $x2 [expr {$y0 + $w + 0.40}]
    r m1   $x1 [expr {$y0 + $w + 0.17}] $x2 [expr {$y0 + $w + 0.46}]
    set index 0
    foreach xc $gates {
        r pc    [expr {$xc - 0.085}] [expr {$y0 + $w + 0.23}] [expr {$xc + 0.085}] [expr {$y0 + $w + 0.40}]
        r viali [expr {$xc - 0.085}] [expr {$y0 + $w + 0.23}] [expr {$xc + 0.085}] [expr {$y0 + $w + 0.40}]
        if {$index % 2 == 0} {
            vwire m1 $xc [expr {$y0 + $w + 0.3}] $gy 0.26
            via1 $xc $gy
            lset bus($name,g,$gate) 1 [concat [lindex $bus($name,g,$gate) 1] $xc]
        }
        incr index
    }
    dict set strips $name left $x0
    dict set strips $name right $x
    return $x
}

# unused bus slots of a strip
proc drop {name} {
    global bus
    array unset bus $name,s,-
}

# res_high_po unit, 0.69 um wide, body from yb to yt, heads beyond
proc resistor {xc yb yt} {
    r xhrpoly [expr {$xc - 0.345}] $yb [expr {$xc + 0.345}] $yt
    foreach {y1 y2} [list [expr {$yb - 2.16}] $yb $yt [expr {$yt + 2.16}]] {
        r xpc   [expr {$xc - 0.345}] $y1 [expr {$xc + 0.345}] $y2
        r viali [expr {$xc - 0.265}] [expr {$y1 + 0.09}] [expr {$xc + 0.265}] [expr {$y2 - 0.09}]
        r m1    [expr {$xc - 0.295}] [expr {$y1 + 0.03}] [expr {$xc + 0.295}] [expr {$y2 - 0.03}]
    }
}

# ==========================================================================
#  Row A: Msw and Md
# ==========================================================================
# Md mirrors into every unit's tails, so it has their geometry: 10 um
# fingers at L = 1 as doublets on shared VSS contacts, a dummy at each end.
set ya [expr {[reach 2]}]
set sw_right [comb_slots sw nlvt 1.2 $ya 10.0 0.15 pdb {iref nb iref nb iref} {nb iref} {}]

set md_tokens {vss 1/vss vss}
foreach i {0 1} { lappend md_tokens 1/nb nb 1/nb vss }
lappend md_tokens 1/vss vss
set md_x0 [expr {$sw_right + 2.0}]
set md_right [strip md n $md_x0 $ya 10.0 $md_tokens {nb} {nb -} {vss}]
drop md
set rail_a [strip_get md grail]

# ==========================================================================
#  Row B: gating devices and Mf
# ==========================================================================
set yb [expr {$rail_a + [reach 2]}]
comb_slots i1 n 1.2 $yb 0.42 0.15 pd {pdb vss} {pdb -} {vss}
comb_slots pdn n 3.3 $yb 1.0 0.15 pd {nb vss nbf} {nbf nb} {vss}

set mf_tokens {vss 1/vss vss 1/nbf nbf 1/nbf vss 1/vss vss}
set mf_right [strip mf n 6.2 $yb 1.0 $mf_tokens {nbf} {nbf -} {vss}]
drop mf
set rail_b [strip_get mf grail]

# Mi2 and Mpf on an n-well at VDD
set px0  [expr {$mf_right + 1.65}]
set pyb  [expr {$rail_a + 1.2}]
set pright [strip pf p [expr {$px0 + 1.2}] [expr {$pyb + [reach 2]}] 1.0 \
    {pdb 0.35/pd vdd 0.35/pd nbft 0.35/pd vdd} {pd} {pdb nbft} {vdd}]
set pright [expr {$pright + 1.2}]
set ptop [strip_get pf grail]
ring n $px0 [expr {$pyb - 0.225}] $pright [expr {$ptop + 0.225}]
r nwell [expr {$px0 - 0.2}] [expr {$pyb - 0.425}] [expr {$pright + 0.2}] [expr {$ptop + 0.425}]

# ==========================================================================
#  Rf
# ==========================================================================
# 221 um as 13 straight units of 17 um in series, joined by met1 at
# alternate ends, with a dummy tied to VSS at each end of the row. A bent
# body would extract with the wrong length. The body is drawn 0.16 um
# short, which Magic's extraction adds back at the heads.
set RPITCH 1.17
set rx0 [expr {$pright + 1.2}]
set rbottom 1.0
set rbody [expr {17.0 - 0.16}]
set yrb [expr {$rbottom + 2.16}]
set yrt [expr {$yrb + $rbody}]
proc rcolumn {k} { global rx0 RPITCH; return [expr {$rx0 + 0.345 + $k * $RPITCH}] }
for {set k 0} {$k <= 14} {incr k} { resistor [rcolumn $k] $yrb $yrt }
for {set k 1} {$k < 13} {incr k} {
    if {$k % 2} { set y [expr {$yrt + 1.08}] } else { set y [expr {$yrb - 1.08}] }
    hwire m1 $y [expr {[rcolumn $k] - 0.295}] [expr {[rcolumn [expr {$k + 1}]] + 0.295}] 2.1
}

# ==========================================================================
#  Taps
# ==========================================================================
set cright [expr {[rcolumn 14] + 0.345 + 1.2}]
set ctop   [expr {max($yrt + 2.16, $ptop + 0.425) + 1.0}]
ring p 0.0 -0.225 $cright [expr {$ctop + 0.225}]
tapbar p 0.0 [expr {$rail_a - 0.225}] [expr {$md_right + 1.2}] [expr {$rail_a + 0.225}]
tapbar p 0.0 [expr {$rail_b - 0.225}] [expr {$mf_right + 0.6}] [expr {$rail_b + 0.225}]

# dummies to the ring
foreach k {0 14} {
    vwire m1 [rcolumn $k] 0.0 [expr {$rbottom + 1.0}] 0.4
    vwire m1 [rcolumn $k] [expr {$yrt + 1.16}] $ctop 0.4
}

# ==========================================================================
#  Risers
# ==========================================================================
riser 2.2 {sw,g,pdb i1,s,pdb pf,s,pdb}
set nb_x [expr {($sw_right + $md_x0) / 2.0}]
riser $nb_x {sw,s,nb md,s,nb md,g,nb pdn,s,nb}
set pd_x 5.3
riser $pd_x {i1,g,pd pdn,g,pd pf,g,pd}

# NBF down to the first unit's lower head
set nbf_x [expr {$mf_right + 0.75}]
set ylow [expr {$rbottom + 1.08}]
riser $nbf_x {pdn,s,nbf mf,s,nbf mf,g,nbf} [list $ylow]
hwire m3 $ylow $nbf_x [rcolumn 1] 0.5
via2 [rcolumn 1] $ylow
via1 [rcolumn 1] $ylow

# NBFT up to the last unit's upper head
set yhigh [expr {$yrt + 1.08}]
riser [rcolumn 13] {pf,s,nbft} [list $yhigh]
via2 [rcolumn 13] $yhigh
via1 [rcolumn 13] $yhigh

# ==========================================================================
#  Ports
# ==========================================================================
pin vss  m1 0.225 5.0
pin vdd  m1 [expr {$px0 + 0.225}] [expr {$pyb + 2.0}]
pin iref m2 [on_bus sw,s,iref] [busy sw,s,iref]
pin nb   m3 $nb_x [on_riser $nb_x]
pin pd   m3 $pd_x [on_riser $pd_x]
pin nbf  m3 $nbf_x [on_riser $nbf_x]

buses
shorts
finish
