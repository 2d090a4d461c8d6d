# ==========================================================================
#  vddi_reg.tcl  --  Magic layout of the VDDI regulator
# ==========================================================================
# Units are um. met1 runs vertically inside a block, met2 carries the
# horizontal buses and feeders, met3 the vertical risers and met4 the MIM
# top plates.

set outdir [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
set top    vddi_reg

drc off
snap internal
load $top

source [file join [file dirname [info script]] draw.tcl]

# --------------------------------------------------------------------------
#  Local primitives
# --------------------------------------------------------------------------
# strip draws a gate contact as wide as the gate, too narrow for a licon
# under L = 0.35 um. Such heads are erased and drawn again as a pad.
proc short_gates {x0 y0 w tokens} {
    set x $x0
    foreach token $tokens {
        if {$token eq "|"} { set x [expr {$x + 0.4}]; continue }
        if {![string match */* $token]} { set x [expr {$x + 0.29}]; continue }
        set length [lindex [split $token /] 0]
        set x2 [expr {$x + $length}]
        if {$length < 0.35} {
            set xc [expr {($x + $x2) / 2.0}]
            set yt [expr {$y0 + $w}]
            box values [u [expr {$x - 0.01}]] [u [expr {$yt + 0.2}]] [u [expr {$x2 + 0.01}]] [u [expr {$yt + 0.46}]]
            erase pc
            erase viali
            erase li
            erase m1
            r poly  [expr {$xc - 0.135}] [expr {$yt + 0.19}] [expr {$xc + 0.135}] [expr {$yt + 0.52}]
            r pc    [expr {$xc - 0.085}] [expr {$yt + 0.27}] [expr {$xc + 0.085}] [expr {$yt + 0.44}]
            r li    [expr {$xc - 0.085}] [expr {$yt + 0.19}] [expr {$xc + 0.085}] [expr {$yt + 0.52}]
            r viali [expr {$xc - 0.085}] [expr {$yt + 0.27}] [expr {$xc + 0.085}] [expr {$yt + 0.44}]
            r m1    [expr {$xc - 0.115}] [expr {$yt + 0.21}] [expr {$xc + 0.115}] [expr {$yt + 0.50}]
            vwire m1 $xc [expr {$yt + 0.3}] [expr {$yt + 0.6}] 0.26
        }
        set x $x2
    }
}

# nets of a strip's gates and source/drain columns, rails left out
proc strip_nets {tokens rails} {
    set gates {}
    set sds {}
    foreach token $tokens {
        if {$token eq "|"} { continue }
        if {[string match */* $token]} {
            set net [lindex [split $token /] 1]
            if {[lsearch $rails $net] < 0 && [lsearch $gates $net] < 0} { lappend gates $net }
        } elseif {[lsearch $rails $token] < 0 && [lsearch $sds $token] < 0} {
            lappend sds $token
        }
    }
    return [list $gates $sds]
}

# Strips stacked bottom-up on shared tap rails, with tap bars on both
# sides. Returns the stack's right edge and its top rail.
proc stack {kind x0 y0 strips rails} {
    set rows [list $y0]
    set right 0
    foreach {name device w tokens} $strips {
        lassign [strip_nets $tokens $rails] gates sds
        set ys [expr {[lindex $rows end] + [reach [llength $sds]]}]
        set end [strip $name $device [expr {$x0 + 1.2}] $ys $w $tokens $gates $sds $rails]
        short_gates [expr {$x0 + 1.2}] $ys $w $tokens
        lappend rows [strip_get $name grail]
        set right [expr {max($right, $end + 1.2)}]
    }
    set top [lindex $rows end]
    foreach y $rows { tapbar $kind $x0 [expr {$y - 0.225}] $right [expr {$y + 0.225}] }
    tapbar $kind $x0 [expr {$y0 - 0.225}] [expr {$x0 + 0.45}] [expr {$top + 0.225}]
    tapbar $kind [expr {$right - 0.45}] [expr {$y0 - 0.225}] $right [expr {$top + 0.225}]
    if {$kind eq "n"} {
        r nwell [expr {$x0 - 0.2}] [expr {$y0 - 0.425}] [expr {$right + 0.2}] [expr {$top + 0.425}]
    }
    return [list $right $top $rows]
}

# ==========================================================================
#  Transistor stacks
# ==========================================================================
# nfets from the bottom, pfets above them, every bus out to the channel
# on the right. Dummies end the matched strips.
set nstrips {
    ni n    0.42 {pdb 0.15/pd vss}
    nx n    1.0  {nbr 0.15/pd vss | vss 0.15/pd st | pg 1/st vss}
    ns n    4.0  {vss 1/vss vss 1/ea st}
    nb n    2.0  {vss 2/vss vss | nbr 2/nbr vss 2/nbr ot | vss 2/vss vss}
    nt n    6.0  {vss 2/vss vss 2/nbr et 2/nbr vss 2/nbr et 2/nbr vss 2/nbr et 2/nbr vss 2/nbr et 2/nbr vss 2/vss vss}
    ne n    5.0  {vss 1/vss vss | ed 1/vm et 1/ref gp 1/ref et 1/vm ed | vss 1/vss vss}
    no nlvt 10.0 {vss 2/vss vss | od 2/eb ot 2/ea pg 2/ea ot 2/eb od | vss 2/vss vss}
}

# Core mirror: doublets of Mpa, Mpb and Mpc in the order a b c c b a on
# shared VDD contacts, so the three branches share one centroid.
set mirror {vdd 2/vdd vdd}
foreach net {ea eb ref ref eb ea} { lappend mirror 2/pg $net 2/pg vdd }
lappend mirror 2/vdd vdd | od 4/od vdd 4/od pg

# Pass device: 30 fingers of 10 um on one gate bus, VDD on the rail
set pass {vdd}
for {set i 0} {$i < 15} {incr i} { lappend pass 0.25/gp vddi 0.25/gp vdd }

set pstrips [list \
    pm plvt 6.0  $mirror \
    pt plvt 2.0  {vdd 2/vdd vdd 2/pg nbr} \
    pe p    4.0  {vdd 1/vdd vdd 1/ed ed | gp 1/ed vdd 1/vdd vdd} \
    px p    1.0  {pdb 0.35/pd vdd 0.35/pd rvt | pg 0.35/pdb vdd 0.35/pdb gp} \
    ps p    0.42 {vdd 20/pd st} \
    pp p    10.0 $pass]

set sx0 0.0
set sy0 12.0
lassign [stack p $sx0 $sy0 $nstrips {vss}] nright ntop
set py0 [expr {$ntop + 2.5}]
lassign [stack n $sx0 $py0 $pstrips {vdd}] pright ptop

# wide VDD and VDDI straps along the pass device
set vrail [strip_get pp srail]
set vbus  [busy pp,s,vddi]
hwire m2 $vbus [expr {$sx0 + 1.2}] [expr {[strip_get pp right] + 0.2}] 0.6
hwire m2 $vrail [expr {$sx0 + 0.5}] [expr {$pright - 0.5}] 0.7
for {set i 0} {$i <= 15} {incr i} { via1 [expr {$sx0 + 1.345 + $i * 1.08}] $vrail }

# ==========================================================================
#  Channel
# ==========================================================================
set cnets {vdd vss vddi gp pg ea eb ref rvt e2 vm pd pdb st ed et od ot nbr}
set channel [expr {max($nright, $pright) + 1.0}]
proc at {net} { global channel cnets; return [track $channel $cnets $net] }
set cright [expr {$channel + [llength $cnets] * 1.0}]

# Feeders into the channel lie 0.6 um or more from every bus and from
# each other, so no met2 of two nets meets there.
set taken {}
foreach key [array names bus] { lappend taken [lindex $bus($key) 0] }
lappend taken [expr {$vrail - 0.1}] [expr {$vrail + 0.1}]
proc free_y {target} {
    global taken
    foreach step {0 0.7 -0.7 1.4 -1.4 2.1 -2.1 2.8 -2.8 3.5 -3.5 4.2 -4.2 4.9 -4.9 5.6 -5.6 6.3 -6.3 7.0 -7.0} {
        set y [expr {$target + $step}]
        set clear 1
        foreach other $taken { if {abs($other - $y) < 0.6} { set clear 0; break } }
        if {$clear} { lappend taken $y; return $y }
    }
    error "no free feeder height near $target"
}

# a feeder from (x, y) on met3 to the net's track; a met3 jog at x joins
# the point to the feeder's height
set extra [dict create]
proc feed {net x y} {
    global extra
    set yf [free_y $y]
    via2 $x $y
    if {abs($yf - $y) > 0.01} {
        vwire m3 $x [expr {min($y, $yf) - 0.25}] [expr {max($y, $yf) + 0.25}] 0.5
    }
    via2 $x $yf
    line $net $yf [at $net] $x 0.32
    via2 [at $net] $yf
    dict lappend extra $net $yf
}

# a feeder from a met1 tap bar at x
proc feed_m1 {net x y} {
    global extra
    set yf [free_y $y]
    via1 $x $yf
    line $net $yf $x [at $net] 0.32
    via2 [at $net] $yf
    dict lappend extra $net $yf
}

feed_m1 vss [expr {$nright - 0.225}] [expr {($sy0 + $ntop) / 2.0}]
feed_m1 vdd [expr {$pright - 0.225}] [expr {($py0 + $ptop) / 2.0}]

# ==========================================================================
#  Resistor array (res_high_po)
# ==========================================================================
# Every resistor is a chain of straight units in series, joined at the
# heads, so each unit extracts with its drawn length. Each unit's heads
# add their contact resistance, and the schematic holds the same units.
# The order of one half spreads every resistor evenly and the other half
# mirrors it, so all five share the array's centre, and Rxa and Rxb
# alternate. Two dummies end the row on each side, tied to the ring.
set resistors {
    R1  4  12.845  1.41 e2  eb
    Rxa 14 18.85   0.69 vss ea
    Rxb 14 18.85   0.69 vss eb
    R3  10 18.87   0.69 vss ref
    Rv  42 18.465  0.69 ref rvt
}
set half {}
foreach {name count length width a b} $resistors {
    for {set k 0} {$k < $count / 2} {incr k} {
        lappend half [list [expr {($k + 0.5) / ($count / 2)}] $name]
    }
}
set half [lmap item [lsort -real -index 0 $half] { lindex $item 1 }]
set order [concat D D $half [lreverse $half] D D]
foreach {name count length width a b} $resistors { set res($name) [list $length $width $a $b] }
set res(D) {18.85 0.69 vss vss}

# unit with its top head at ytop; returns the bottom head's centre
proc unit {xc ytop length width} {
    set h [expr {$width / 2.0}]
    set body [expr {$length - 0.16}]
    set yb [expr {$ytop - $body}]
    r xhrpoly [expr {$xc - $h}] $yb [expr {$xc + $h}] $ytop
    foreach {y1 y2} [list [expr {$yb - 2.16}] $yb $ytop [expr {$ytop + 2.16}]] {
        r xpc   [expr {$xc - $h}] $y1 [expr {$xc + $h}] $y2
        r viali [expr {$xc - $h + 0.08}] [expr {$y1 + 0.085}] [expr {$xc + $h - 0.08}] [expr {$y2 - 0.09}]
        r m1    [expr {$xc - $h + 0.05}] [expr {$y1 + 0.025}] [expr {$xc + $h - 0.05}] [expr {$y2 - 0.03}]
    }
}

set rx0 [expr {$cright + 8.0}]
set ry0 0.0
set GAP 0.6
set xs {}
set x [expr {$rx0 + 1.2}]
foreach name $order {
    set width [lindex $res($name) 1]
    lappend xs [expr {$x + $width / 2.0}]
    set x [expr {$x + $width + $GAP}]
}
set rright [expr {$x - $GAP + 1.2}]

# chains: heads joined alternately at the bottom and the top, both ends
# of every chain at the bottom
set top_joins {}
set bottom_pins [dict create]
set serial 0
foreach {name count length width a b} $resistors {
    set positions [lsearch -all $order $name]
    for {set i 0} {$i < $count} {incr i} {
        set x [lindex $xs [lindex $positions $i]]
        if {$i == 0} { dict lappend bottom_pins $a $x }
        if {$i == $count - 1} { dict lappend bottom_pins $b $x; break }
        set next [lindex $xs [lindex $positions [expr {$i + 1}]]]
        set node $name.[incr serial]
        if {$i % 2 == 0} {
            lappend top_joins [list $node [list $x $next]]
        } else {
            dict lappend bottom_pins $node $x $next
        }
    }
}
# every net that leaves the array gets a pin on the ring's left side
set rleave {vss ea eb e2 ref rvt}
set bottom_joins {}
dict for {net pins} $bottom_pins {
    if {[lsearch $rleave $net] >= 0} { lappend pins [expr {$rx0 + 0.225}] }
    lappend bottom_joins [list $net $pins]
}
lassign [channel $top_joins] ntop_tracks top_routed
lassign [channel $bottom_joins] nbottom_tracks bottom_routed

# rows: bottom tracks, bottom heads, bodies, top heads, top tracks
set tbase [expr {$ry0 + 1.2}]
set ymaxlen 0
foreach name [array names res] { set ymaxlen [expr {max($ymaxlen, [lindex $res($name) 0])}] }
set headlow [expr {$tbase + ($nbottom_tracks - 1) * $PITCH + 0.9}]
set rtop_body [expr {$headlow + 2.16 + $ymaxlen - 0.16}]
set ttbase [expr {$rtop_body + 2.16 + 0.9}]
set rtop [expr {$ttbase + ($ntop_tracks - 1) * $PITCH + 1.2}]

foreach name $order x $xs {
    lassign $res($name) length width
    unit $x $rtop_body $length $width
}
ring p $rx0 $ry0 $rright $rtop

# dummies to the ring at both heads
foreach side {left right} {
    if {$side eq "left"} {
        set x1 [expr {$rx0 + 0.1}]; set x2 [lindex $xs 1]
    } else {
        set x1 [lindex $xs end-1]; set x2 [expr {$rright - 0.1}]
    }
    hwire m1 [expr {$rtop_body + 1.08}] $x1 $x2 0.6
    hwire m1 [expr {$rtop_body - [lindex $res(D) 0] + 0.16 - 1.08}] $x1 $x2 0.6
}

# tracks and stubs
proc head_y {x side} {
    global xs order res rtop_body
    set name [lindex $order [lsearch -real $xs $x]]
    if {$side eq "top"} { return [expr {$rtop_body + 1.08}] }
    return [expr {$rtop_body - [lindex $res($name) 0] + 0.16 - 1.08}]
}
foreach routed $top_routed {
    lassign $routed net track pins
    set yt [expr {$ttbase + $track * $PITCH}]
    line $net $yt [expr {[lindex [lsort -real $pins] 0] - 0.16}] [expr {[lindex [lsort -real $pins] end] + 0.16}] 0.2
    foreach x $pins {
        vwire m1 $x [head_y $x top] $yt 0.2
        via1 $x $yt
    }
}
set rout [dict create]
foreach routed $bottom_routed {
    lassign $routed net track pins
    set yt [expr {$tbase + ($nbottom_tracks - 1 - $track) * $PITCH}]
    set sorted [lsort -real $pins]
    line $net $yt [expr {[lindex $sorted 0] - 0.16}] [expr {[lindex $sorted end] + 0.16}] 0.2
    foreach x $pins {
        if {abs($x - $rx0 - 0.225) < 0.01} {
            if {$net eq "vss"} { via1 $x $yt }
            continue
        }
        vwire m1 $x [head_y $x bottom] $yt 0.2
        via1 $x $yt
    }
    if {[lsearch $rleave $net] >= 0} { dict set rout $net $yt }
}

# Each net that leaves turns up a met3 jog of its own left of the ring,
# and its feeder runs from there.
set x [expr {$rx0 - 1.0}]
foreach net $rleave {
    set yt [dict get $rout $net]
    line $net $yt $x [expr {$rx0 + 0.225}] 0.2
    feed $net $x $yt
    set x [expr {$x - 1.0}]
}

# ==========================================================================
#  PNP array
# ==========================================================================
# Qa's two units in the middle of a 6 x 3 core, Qb's sixteen around them,
# all in a ring of dummies: 8 x 5 units of the kit's fixed cell on its
# own pitch, whose collector rings overlap. Every base is tied to its
# collector ring in li; a dummy's emitter drops to it in met1.
set QSTEP 6.44
set qx0 [expr {$rx0 + 2.0}]
set qy0 [expr {$rtop + 6.0}]
set qmap {
    DDDDDDDD
    DBBBBBBD
    DBBAABBD
    DBBBBBBD
    DDDDDDDD
}
set qlines [dict create]
for {set row 0} {$row < 5} {incr row} {
    for {set col 0} {$col < 8} {incr col} {
        set kind [string index [lindex $qmap [expr {4 - $row}]] $col]
        set x [expr {$qx0 + $col * $QSTEP}]
        set y [expr {$qy0 + $row * $QSTEP}]
        box values [u $x] [u $y] [u $x] [u $y]
        getcell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40
        # base ring to collector ring
        r li [expr {$x + 3.0}] [expr {$y + 0.46}] [expr {$x + 3.7}] [expr {$y + 1.0}]
        set xc [expr {$x + 3.35}]
        set yc [expr {$y + 3.35}]
        switch $kind {
            D {
                r li    [expr {$xc - 0.5}] [expr {$y + 0.13}] [expr {$xc + 0.5}] [expr {$y + 0.63}]
                r viali [expr {$xc - 0.3}] [expr {$y + 0.295}] [expr {$xc - 0.13}] [expr {$y + 0.465}]
                r viali [expr {$xc + 0.13}] [expr {$y + 0.295}] [expr {$xc + 0.3}] [expr {$y + 0.465}]
                r m1    [expr {$xc - 0.36}] [expr {$y + 0.235}] [expr {$xc + 0.36}] [expr {$y + 2.0}]
                if {$row == 0 && $col == 0} { dict lappend qlines vss [list $xc [expr {$yc - 1.0}]] }
            }
            A { dict lappend qlines ea [list $xc [expr {$yc - 0.8}]] }
            B { dict lappend qlines e2 [list $xc [expr {$yc + 0.8}]] }
        }
    }
}
set qright [expr {$qx0 + 7 * $QSTEP + 6.7}]

# emitters to a line of their net in each row, the lines to a met3 jog
# left of the array
set x [expr {$qx0 - 1.0}]
foreach net {e2 ea vss} {
    set ys {}
    foreach pin [dict get $qlines $net] {
        lassign $pin xe ye
        via1 $xe $ye
        lappend rows($net,$ye) $xe
        if {[lsearch $ys $ye] < 0} { lappend ys $ye }
    }
    foreach ye $ys {
        set last [lindex [lsort -real $rows($net,$ye)] end]
        line $net $ye $x [expr {$last + 0.16}] 0.32
        via2 $x $ye
    }
    set ys [lsort -real $ys]
    vwire m3 $x [expr {[lindex $ys 0] - 0.25}] [expr {[lindex $ys end] + 0.25}] 0.5
    feed $net $x [lindex $ys 0]
    set x [expr {$x - 1.0}]
}

# ==========================================================================
#  MIM capacitors
# ==========================================================================
# Cc from the pass gate to VDDI and Cdec from VDDI to VSS, 50 x 50 um
# each, side by side above the pnp array. A top plate leaves on met4 to a
# pad at the left, the bottom plate through a met3 lip on its left side.
set mx [expr {$rx0 + 6.0}]
set my [expr {$qy0 + 5 * $QSTEP + 4.0}]
foreach {name topnet bottomnet} {Cc gp vddi Cdec vddi vss} {
    mim $mx $my 50.0
    r m3 [expr {$mx - 2.8}] [expr {$my - 0.3}] [expr {$mx - 0.3}] [expr {$my + 50.3}]
    set yt [free_y [expr {$my + 30.0}]]
    set taken [lreplace $taken end end]
    hwire m4 $yt [expr {$mx - 4.0}] [expr {$mx + 0.5}] 1.0
    via3 [expr {$mx - 4.0}] $yt
    feed $topnet [expr {$mx - 4.0}] $yt
    set yb [free_y [expr {$my + 10.0}]]
    set taken [lreplace $taken end end]
    feed $bottomnet [expr {$mx - 1.5}] $yb
    set mx [expr {$mx + 60.0}]
}

# ==========================================================================
#  Risers
# ==========================================================================
foreach net $cnets {
    set keys {}
    foreach key [array names bus] {
        lassign [split $key ,] name side other
        if {$other eq $net} { lappend keys $key }
    }
    set ys [expr {[dict exists $extra $net] ? [dict get $extra $net] : {}}]
    if {[llength $keys] + [llength $ys] == 0} { error "net $net has no riser" }
    # a riser of one via runs on so that a pin finds plain metal
    if {[llength $keys] + [llength $ys] == 1} {
        set y [expr {[llength $ys] ? [lindex $ys 0] : [busy [lindex $keys 0]]}]
        lappend ys [expr {$y + 1.5}]
    }
    riser [at $net] $keys $ys
}

# ==========================================================================
#  Ports
# ==========================================================================
pin vdd m1 [expr {$sx0 + 0.325}] [expr {$py0 + 5.0}]
pin vss m1 [expr {$sx0 + 0.325}] [expr {$sy0 + 5.0}]
foreach net {vm vddi pd} { pin $net m3 [at $net] [on_riser [at $net]] }

# Probe labels, text only: benches read the reference by its schematic
# name, and stability opens the core loop at PG
foreach net {ref pg} {
    set x [at $net]
    probe $net $x
}

buses
shorts
finish
