# ==========================================================================
#  hpf.tcl  --  Magic layout of the hpf section
# ==========================================================================
# LAYOUT_OUT picks the folder of the leaves' GDS and of this one. Units
# are um. The leaves keep met1 to met3 and their MIMs; met2 carries the
# supply trunks in the channels between the rows, met4 runs mostly
# vertically and met5 horizontally.

set outdir [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
set top    hpf

drc off
snap internal
gds readonly true
foreach cell {gm_lin_n gm_lin_p vddi_reg vm_replica cas_bias bias buf out_hold out_sf hold_sw} {
    gds read [file join $outdir $cell.gds]
}
load $top

source [file join [file dirname [info script]] draw.tcl]

# --------------------------------------------------------------------------
#  Local primitives
# --------------------------------------------------------------------------
# Leaves are placed by the lower left corner of their outline after the
# turn; Magic turns 90 clockwise.
proc place {id cell x y {turn 0}} {
    global inst
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0 $turn
    lassign [box values] bx by
    delete
    getcell $cell child 0 0 parent [expr {[u $x] - $bx}] [expr {[u $y] - $by}] $turn
    identify $id
    set inst($id) [list $turn [expr {$x - $bx / 200.0}] [expr {$y - $by / 200.0}]]
}

# a point of a leaf, in its own coordinates, in the section's
proc at {id lx ly} {
    global inst
    lassign $inst($id) turn ox oy
    switch $turn {
        0   { set p [list $lx $ly] }
        90  { set p [list $ly [expr {-$lx}]] }
        180 { set p [list [expr {-$lx}] [expr {-$ly}]] }
        270 { set p [list [expr {-$ly}] $lx] }
        v   { set p [list $lx [expr {-$ly}]] }
        h   { set p [list [expr {-$lx}] $ly] }
    }
    return [list [expr {$ox + [lindex $p 0]}] [expr {$oy + [lindex $p 1]}]]
}

# Every shape drawn here is kept with its net, so that two nets that come
# closer than the layer's spacing stop the script (check below).
set shapes {}
array set SPACE {m1 0.14 m2 0.14 m3 0.3 m4 0.3 m5 1.6}
proc keep {net layer x1 y1 x2 y2} {
    global shapes
    lappend shapes [list $net $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}
proc rect {net layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    keep $net $layer $x1 $y1 $x2 $y2
}
proc pad {net layer x y size} {
    set h [expr {$size / 2.0}]
    rect $net $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# a wire through the points, each leg square-ended
proc wire {net layer width args} {
    set h [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} { break }
        rect $net $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# via stack from one metal to another
set METALS {m1 m2 m3 m4 m5}
proc stack {net x y from to} {
    global METALS
    for {set i [lsearch $METALS $from]} {$i < [lsearch $METALS $to]} {incr i} {
        switch $i {
            0 { via1 $x $y; pad $net m1 $x $y 0.32; pad $net m2 $x $y 0.32 }
            1 { via2 $x $y; pad $net m2 $x $y 0.38; pad $net m3 $x $y 0.5 }
            2 { via3 $x $y; pad $net m3 $x $y 0.5;  pad $net m4 $x $y 0.5 }
            3 {
                square m4 $x $y 1.18; square m5 $x $y 1.6; square via4 $x $y 1.18
                pad $net m4 $x $y 1.18; pad $net m5 $x $y 1.6
            }
        }
    }
}

proc check {} {
    global shapes SPACE
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] net layer x1 y1 x2 y2
        set s $SPACE($layer)
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] other lo a1 b1 a2 b2
            if {$lo ne $layer || $other eq $net} { continue }
            if {$a1 < $x2 + $s - 0.001 && $x1 < $a2 + $s - 0.001 && $b1 < $y2 + $s - 0.001 && $y1 < $b2 + $s - 0.001} {
                error "$layer of $net and $other meet near $x1 $y1"
            }
        }
    }
}

# ==========================================================================
#  Floorplan
# ==========================================================================
# Three rows with channels of 4 um between them. The two transconductors
# of X make the bottom row. The middle row holds the one of Y, C1, and
# the cells that X drives. The regulator, with C2 over its resistor
# array, and the output and bias cells make the top row.
set yb     98.9
set ya     197.8

place xgb    gm_lin_p   0.0    0.0
place xgc    gm_lin_n   150.8  0.0
place xga    gm_lin_n   0.0    $yb
place xbufc  buf        226.1  $yb
place xbufa  buf        226.1  127.46 v
place xohold out_hold   226.1  156.02
place xcas   cas_bias   268.25 $yb
place xhold  hold_sw    270.0  126.66 v
place xreg   vddi_reg   0.0    $ya
place xbufb  buf        194.5  $ya
place xvm    vm_replica 194.5  226.36
place xvmh   vm_replica 194.5  259.01
place xbias  bias       194.5  291.66
place xout   out_sf     236.65 $ya 270
# The regulator's own replica sits in the empty corner of its cell,
# right of C2, where the regulator has no metal at all.
place xvmr   vm_replica 150.0  237.8

# ==========================================================================
#  Capacitors and resistors
# ==========================================================================
# C1 between the Y transconductor and the X cells. X takes its top plate,
# so the bottom plate's load to the substrate lands on IN1.
set c1x 151.1
set c1y 99.2
mim $c1x $c1y 70.0
keep in1 m3 150.8 98.9 222.1 169.5
keep x   m4 151.295 99.395 220.905 169.005

# C2 over the regulator's PNP and resistor arrays, where the regulator
# has no met3 or met4. Its bottom plate is VSS and shields them from
# YLEAD; a tab of the plate reaches the VSS trunk in the channel below.
lassign [at xreg 75.0 2.0] c2x c2y
mim $c2x $c2y 65.0
keep vss   m3 [expr {$c2x - 0.3}] [expr {$c2y - 0.3}] [expr {$c2x + 66.0}] [expr {$c2y + 65.3}]
keep ylead m4 [expr {$c2x + 0.195}] [expr {$c2y + 0.195}] [expr {$c2x + 64.805}] [expr {$c2y + 64.805}]
rect vss m3 100.0 194.3 110.0 [expr {$c2y - 0.2}]
foreach x {101.0 103.0 105.0 107.0 109.0} { stack vss $x 194.8 m2 m3 }

# R1, silicided poly, 5 x 15.6 um, standing in the strip above C1
proc poly_resistor {xc yb length width} {
    set h [expr {$width / 2.0}]
    set yt [expr {$yb + $length}]
    r rmp [expr {$xc - $h}] $yb [expr {$xc + $h}] $yt
    foreach {y1 y2} [list [expr {$yb - 0.8}] $yb $yt [expr {$yt + 0.8}]] {
        set ym [expr {($y1 + $y2) / 2.0}]
        r poly  [expr {$xc - $h}] $y1 [expr {$xc + $h}] $y2
        r li    [expr {$xc - $h + 0.1}] [expr {$ym - 0.15}] [expr {$xc + $h - 0.1}] [expr {$ym + 0.15}]
        r pc    [expr {$xc - $h + 0.2}] [expr {$ym - 0.15}] [expr {$xc + $h - 0.2}] [expr {$ym + 0.15}]
        r viali [expr {$xc - $h + 0.2}] [expr {$ym - 0.15}] [expr {$xc + $h - 0.2}] [expr {$ym + 0.15}]
        r m1    [expr {$xc - $h + 0.15}] [expr {$ym - 0.2}] [expr {$xc + $h - 0.15}] [expr {$ym + 0.2}]
    }
}
set r1x  156.0
set r1y  176.0
poly_resistor $r1x $r1y 15.6 5.0
set in1y [expr {$r1y - 0.4}]
set iny  [expr {$r1y + 15.6 + 0.4}]

# Lead resistor, res_high_po 5.73 x 40 um, lying in the strip: YLEAD at
# its left head, Y at its right. The body is drawn 0.16 um short, which
# Magic adds back for the heads' contact region.
proc high_resistor {xl yc length width} {
    set h [expr {$width / 2.0}]
    set x1 [expr {$xl + 2.16}]
    set x2 [expr {$x1 + $length - 0.16}]
    r xhrpoly $x1 [expr {$yc - $h}] $x2 [expr {$yc + $h}]
    foreach {a b} [list $xl $x1 $x2 [expr {$x2 + 2.16}]] {
        r xpc   $a [expr {$yc - $h}] $b [expr {$yc + $h}]
        r viali [expr {$a + 0.085}] [expr {$yc - $h + 0.08}] [expr {$b - 0.09}] [expr {$yc + $h - 0.08}]
        r m1    [expr {$a + 0.025}] [expr {$yc - $h + 0.05}] [expr {$b - 0.03}] [expr {$yc + $h - 0.05}]
    }
    return [list [expr {$xl + 1.08}] [expr {$x2 + 1.08}]]
}
lassign [high_resistor 164.92 186.0 40.0 5.73] ylx yrx

# ==========================================================================
#  Supplies
# ==========================================================================
# met2 trunks in the two channels, VSS low and VDD high in each, and
# met1 stubs from the leaves' tap rings, which pass under the other
# trunk where they must. Two straps on the right join the channels.
foreach {net y} {vss 95.9 vdd 97.9 vss 194.8 vdd 196.8} { wire $net m2 1.0 0.6 $y 297.0 $y }
# The leaf's end of a stub stops on its rail, where other met1 is near.
proc stub {net x y1 y2} {
    rect $net m1 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] [expr {$y2 + ($y2 > $y1 ? 0.25 : -0.25)}]
    stack $net $x $y2 m1 m2
}
proc jog {net y x1 x2} {
    rect $net m1 $x1 [expr {$y - 0.25}] [expr {$x2 + ($x2 > $x1 ? 0.25 : -0.25)}] [expr {$y + 0.25}]
    stack $net $x2 $y m1 m2
}
# met1 bridges between two rails of one net, in strips under 3 um so
# that the wide-metal spacing does not apply
proc bridge {net y1 y2 xs} {
    foreach x $xs { rect $net m1 $x $y1 [expr {$x + 2.0}] $y2 }
}

# Transconductors take VSS from the pair array's top rail or the
# resistor ring, and VDD from the mirror array's rails, across the
# array's empty top band.
foreach id {xgb xgc} {
    foreach lx {61.8 76.8 91.8} { stub vss [lindex [at $id $lx 0] 0] [lindex [at $id 0 94.1] 1] 95.9 }
    foreach lx {13.8 33.8 53.8} { stub vdd [lindex [at $id $lx 0] 0] [lindex [at $id 0 85.3] 1] 97.9 }
}
foreach lx {13.8 33.8 53.8} {
    stub vdd [lindex [at xga $lx 0] 0] [lindex [at xga 0 0.0] 1] 97.9
    stub vdd [lindex [at xga $lx 0] 0] [lindex [at xga 0 85.3] 1] 196.8
}
foreach lx {114.8 124.8 139.8} { stub vss [lindex [at xga $lx 0] 0] [lindex [at xga 0 0.2] 1] 95.9 }
foreach lx {61.8 76.8 91.8} { stub vss [lindex [at xga $lx 0] 0] [lindex [at xga 0 94.1] 1] 194.8 }

# The regulator takes VSS from its resistor ring, and VDD on met4 down
# its left side to the pass device's VDD strap.
foreach x {80.0 120.0 160.0 186.0} { stub vss $x [lindex [at xreg 0 0.2] 1] 194.8 }
set yvdd [lindex [at xreg 0 110.34] 1]
stack vdd 20.0 196.8 m2 m4
wire vdd m4 0.6 20.0 196.8 20.0 $yvdd
stack vdd 20.0 $yvdd m2 m4
rect vss m1 171.0 [lindex [at xreg 0 34.85] 1] 175.0 [lindex [at xvmr 0 0.0] 1]

# cells beside C1, which share their rails in pairs
stub vdd 226.59 99.6 97.9
foreach x {245.0 257.0} { stub vss $x 99.3 95.9 }
foreach x {270.0 292.0} { stub vss $x 99.3 95.9 }
foreach x {245.0 265.0 284.0} { stub vss $x 188.6 194.8 }
bridge vdd 125.0 127.9 {230.0 245.0 260.0}
bridge vss 153.6 156.4 {244.0 250.0 256.0}
bridge vdd 124.2 127.1 {271.0 276.5 282.0}
bridge vss 148.0 156.4 {281.0}
rect vdd m1 263.7 116.0 268.8 118.0
rect vdd m1 263.7 120.0 268.8 122.0
# out_hold's VDD island down to buffer A's left rail
rect vdd m1 224.95 144.75 225.45 170.25
rect vdd m1 225.45 169.75 226.6 170.25
rect vdd m1 225.45 144.75 226.6 145.25
wire vdd m2 0.8 295.3 97.9 295.3 193.0
stack vdd 295.3 193.0 m1 m2
stub vdd 295.3 193.0 196.8
wire vss m2 0.8 296.7 194.8 296.7 99.8
stack vss 296.7 99.8 m1 m2
stub vss 296.7 99.8 95.9
foreach {net y x} {vss 104.0 293.9 vdd 117.0 293.9 vss 143.0 285.2 vdd 131.0 285.2 vss 172.0 286.1} {
    jog $net $y $x [expr {$net eq "vss" ? 296.7 : 295.3}]
}

# top column and out_sf
stub vdd 194.99 198.6 196.8
foreach x {214.0 225.0} { stub vss $x 198.2 194.8 }
foreach x {270.0 275.5} { stub vss $x 198.2 194.8 }
stub vdd 237.08 199.4 196.8
wire vss m2 0.8 234.3 198.8 234.3 301.0
stack vss 234.3 198.8 m1 m2
stub vss 234.3 198.8 194.8
foreach {x y} {229.13 228.5 229.13 261.0 231.74 300.0} { jog vss $y $x 234.3 }

# VDDI: the replicas' rings to a met2 line in the gap left of them
wire vddi m2 0.8 192.5 238.0 192.5 276.0
foreach y {240.5 273.0} { jog vddi $y 194.93 192.5 }

# ==========================================================================
#  Signal nets
# ==========================================================================
# Pins are reached by via stacks at points chosen clear of the leaves'
# own metal. Long runs go horizontally on met5 and vertically on met4,
# so that two nets cross on different layers.
proc on {id lx y} { return [list [lindex [at $id $lx 0] 0] $y] }

# X
# From the two X transconductors along met5 and up into C1's top plate,
# and from the plate's right side on met4 to the buffers, out_hold and
# hold_sw. Only BA, which follows X, crosses the plate on met5.
set xb [lindex [on xgb 59.19 72.0] 0]
set xc [lindex [on xgc 59.19 72.0] 0]
stack x $xb 72.0 m3 m5
stack x $xc 72.0 m3 m5
wire x m5 1.6 $xb 72.0 $xc 72.0
wire x m4 0.6 $xc 72.0 $xc [expr {$c1y + 1.0}]
wire x m4 0.6 [expr {$c1x + 69.4}] 130.0 223.6 130.0
wire x m4 0.6 223.6 110.07 223.6 165.0
foreach id {xbufc xbufa} {
    lassign [at $id 5.01 11.645] px py
    wire x m4 0.5 223.6 $py $px $py
    stack x $px $py m2 m4
}
lassign [on xhold 2.6 145.5] px py
wire x m4 0.5 223.6 $py $px $py
stack x $px $py m3 m4
lassign [on xohold 7.5 165.0] px py
wire x m4 0.5 223.6 $py $px $py
stack x $px $py m3 m4

# Y
# From the Y transconductor along met5 just above C1, up the strip on
# met4 to the lead resistor and buffer B, and over out_hold on met5 to
# hold_sw.
set y_y 174.7
set ya_out [lindex [on xga 59.19 $y_y] 0]
stack y $ya_out $y_y m3 m5
wire y m5 1.6 $ya_out $y_y 208.0 $y_y
stack y 208.0 $y_y m4 m5
lassign [at xbufb 9.9 11.645] bx by
wire y m4 0.6 208.0 $y_y 208.0 $by $bx $by
stack y $bx $by m2 m4
stack y $yrx 186.0 m1 m4
lassign [on xhold 8.51 146.2] hx hy
wire y m4 0.6 208.0 191.0 $hx 191.0
stack y $hx 191.0 m4 m5
wire y m5 1.6 $hx 191.0 $hx $hy
stack y $hx $hy m3 m5

# YLEAD, from the lead resistor to C2's top plate
stack ylead $ylx 186.0 m1 m4
wire ylead m4 0.6 $ylx 186.0 $ylx 208.0 [expr {$c2x + 64.6}] 208.0

# IN and IN1, R1 between the port and C1's bottom plate
stack in1 $r1x $in1y m1 m3
wire in1 m3 0.5 $r1x $in1y $r1x [expr {$c1y + 70.1}]
stack in $r1x $iny m1 m4
rect in m4 [expr {$r1x - 1.0}] [expr {$iny - 0.4}] [expr {$r1x + 1.0}] [expr {$iny + 0.4}]

# BA, BB and BC: each buffer's output and feedback pins to its
# transconductor's input and auxiliary strings
set y_ba 147.3
foreach lx {95.97 106.97} { stack ba [lindex [on xga $lx 0] 0] $y_ba m3 m5 }
set xo [lindex [on xbufa 16.63 0] 0]
stack ba $xo $y_ba m3 m5
lassign [at xbufa 9.0 12.305] fx fy
stack ba $fx $fy m2 m5
wire ba m5 1.6 $fx $fy $fx $y_ba
wire ba m5 1.6 [lindex [on xga 95.97 0] 0] $y_ba $xo $y_ba

set y_bb 205.0
set xo [lindex [on xbufb 16.63 0] 0]
stack bb $xo $y_bb m3 m5
lassign [at xbufb 5.7 12.305] fx fy
stack bb $fx $fy m2 m5
wire bb m5 1.6 $fx $fy $fx $y_bb
wire bb m5 1.6 $xo $y_bb 148.8 $y_bb
stack bb 148.8 $y_bb m4 m5
wire bb m4 0.6 148.8 $y_bb 148.8 48.4
stack bb 148.8 48.4 m4 m5
wire bb m5 1.6 148.8 48.4 [lindex [on xgb 95.97 0] 0] 48.4
foreach lx {95.97 106.97} { stack bb [lindex [on xgb $lx 0] 0] 48.4 m3 m5 }

set xo [lindex [on xbufc 16.63 0] 0]
lassign [at xbufc 9.0 12.305] fx fy
stack bc $fx $fy m2 m4
wire bc m4 0.5 $fx $fy $xo $fy
stack bc $xo $fy m3 m4
stack bc $xo 102.0 m3 m4
set xi [lindex [on xgc 95.97 0] 0]
wire bc m4 0.6 $xo 102.0 $xo 86.0 $xi 86.0
stack bc $xi 86.0 m3 m4
foreach lx {95.97 106.97} { stack bc [lindex [on xgc $lx 0] 0] 48.4 m3 m5 }
wire bc m5 1.6 $xi 48.4 [lindex [on xgc 106.97 0] 0] 48.4

# ==========================================================================
#  Bias nets
# ==========================================================================
# The transconductors' bias pins line up in the two rows of them, so each
# net runs along met5 through a row and goes from row to row on met4
# over the resistor arrays (x 120 to 138), where nothing else is met4.
# Left of the arrays, VDDI and NB come down from the top on met4 at x 6
# and 10, over the mirror arrays and the regulator's transistors.
set lane(vddi) 6.0
set lane(nb)   10.0

# VDDI
stack vddi [lindex [on xreg 47.02 0] 0] 290.0 m3 m5
wire vddi m5 1.6 [lindex [on xreg 47.02 0] 0] 290.0 [lindex [on xreg 47.02 0] 0] 270.0
wire vddi m5 1.6 $lane(vddi) 270.0 192.5 270.0
stack vddi 192.5 270.0 m2 m5
stack vddi $lane(vddi) 270.0 m4 m5
wire vddi m4 0.6 $lane(vddi) 270.0 $lane(vddi) 38.06
lassign [at xvmr 0.23 13.85] vx vy
jog vddi $vy $vx 147.5
stack vddi 147.5 $vy m2 m5
wire vddi m5 1.6 147.5 $vy 147.5 270.0
foreach {y ids} {136.96 {xga} 38.06 {xgb xgc}} {
    stack vddi $lane(vddi) $y m4 m5
    set last $lane(vddi)
    foreach id $ids {
        lassign [at $id 77.03 37.635] gx gy
        stack vddi $gx $gy m1 m5
        set last $gx
    }
    wire vddi m5 1.6 $lane(vddi) $y $last $y
}

# NB
lassign [on xbias 4.25 302.0] nx ny
stack nb $nx $ny m3 m5
wire nb m5 1.6 $nx $ny $lane(nb) $ny
stack nb $lane(nb) $ny m4 m5
wire nb m4 0.6 $lane(nb) $ny $lane(nb) 59.33
foreach {y ids} {158.2 {xga} 59.33 {xgb xgc}} {
    stack nb $lane(nb) $y m4 m5
    foreach id $ids {
        lassign [at $id 64.31 58.9] gx gy
        stack nb $gx $gy m2 m5
    }
}
wire nb m5 1.6 $lane(nb) 158.2 [lindex [at xga 64.31 0] 0] 158.2
lassign [at xcas 3.37 8.82] cx cy
wire nb m5 1.6 $lane(nb) 59.33 $cx 59.33
stack nb $cx 59.33 m4 m5
wire nb m4 0.6 $cx 59.33 $cx $cy
stack nb $cx $cy m2 m4

# VM: from the replica's top plate down the gap beside the regulator,
# along the Y transconductor's row to its REF, and from row to row
set y_vm 171.3
wire vm m4 0.6 196.0 240.0 191.5 240.0 191.5 $y_vm
stack vm 191.5 $y_vm m4 m5
wire vm m5 1.6 191.5 $y_vm [lindex [on xga 101.97 0] 0] $y_vm
stack vm [lindex [on xga 101.97 0] 0] $y_vm m3 m5
stack vm 130.0 $y_vm m4 m5
wire vm m4 0.6 130.0 $y_vm 130.0 63.43
stack vm 130.0 63.43 m4 m5
foreach id {xgb xgc} { stack vm [lindex [on $id 101.97 0] 0] 63.43 m3 m5 }
wire vm m5 1.6 [lindex [on xgb 101.97 0] 0] 63.43 290.0 63.43
stack vm 290.0 63.43 m4 m5
lassign [at xcas 23.93 8.82] cx cy
wire vm m4 0.6 290.0 63.43 290.0 $cy $cx $cy
stack vm $cx $cy m2 m4
stack vm 290.0 $cy m4 m5
lassign [at xohold 26.69 2.9] ox oy
wire vm m5 1.6 290.0 $cy 290.0 132.0 $ox 132.0 $ox $oy
stack vm $ox $oy m1 m5

# PCAS and NCAS: cas_bias down its right side to the bottom row
set y_p(c) 80.4
set y_p(b) 179.3
foreach id {xgb xgc} { stack pcas [lindex [on $id 28.19 0] 0] $y_p(c) m3 m5 }
stack pcas [lindex [on xga 28.19 0] 0] $y_p(b) m3 m5
wire pcas m5 1.6 [lindex [on xgb 28.19 0] 0] $y_p(c) 296.6 $y_p(c)
wire pcas m5 1.6 [lindex [on xga 28.19 0] 0] $y_p(b) 120.0 $y_p(b)
foreach y [list $y_p(c) $y_p(b)] { stack pcas 120.0 $y m4 m5 }
wire pcas m4 0.6 120.0 $y_p(c) 120.0 $y_p(b)
stack pcas 296.6 $y_p(c) m4 m5
lassign [on xcas 14.97 118.0] cx cy
wire pcas m4 0.5 296.6 $y_p(c) 296.6 $cy $cx $cy
stack pcas $cx $cy m3 m4

set y_n(c) [lindex [at xgb 0 93.24] 1]
set y_n(b) [lindex [at xga 0 93.24] 1]
foreach id {xgb xgc xga} {
    lassign [at $id 69.04 93.24] gx gy
    stack ncas $gx $gy m2 m5
}
wire ncas m5 1.6 [lindex [at xgb 69.04 0] 0] $y_n(c) 295.4 $y_n(c)
wire ncas m5 1.6 [lindex [at xga 69.04 0] 0] $y_n(b) 138.0 $y_n(b)
foreach y [list $y_n(c) $y_n(b)] { stack ncas 138.0 $y m4 m5 }
wire ncas m4 0.6 138.0 $y_n(c) 138.0 $y_n(b)
stack ncas 295.4 $y_n(c) m4 m5
lassign [on xcas 19.07 110.0] cx cy
wire ncas m4 0.5 295.4 $y_n(c) 295.4 $cy $cx $cy
stack ncas $cx $cy m3 m4

# NBF: bias to buffer B, out_sf and, down a met5 lane over out_hold, to
# buffers A and C
lassign [on xbias 12.4 296.0] fx fy
stack nbf $fx $fy m3 m5
lassign [at xbufb 21.55 5.325] bx by
wire nbf m5 1.6 $fx $fy $bx $fy $bx $by
stack nbf $bx $by m2 m5
lassign [at xout 5.26 5.82] sx sy
wire nbf m4 0.6 $bx $by $sx $by $sx $sy
stack nbf $sx $sy m2 m4
set lane(nbf) [lindex [at xbufa 21.55 0] 0]
stack nbf $lane(nbf) $by m4 m5
foreach id {xbufa xbufc} {
    lassign [at $id 21.55 5.325] px py
    stack nbf $px $py m2 m5
}
wire nbf m5 1.6 $lane(nbf) $by $lane(nbf) [lindex [at xbufc 21.55 5.325] 1]

# VMR, the regulator's replica to its sense input
lassign [at xreg 55.02 54.63] rx ry
stack vmr $rx $ry m3 m4
wire vmr m4 0.6 $rx $ry $rx 273.5 168.0 273.5 168.0 267.5

# VMH, from its replica over out_sf and down the right side to hold_sw
lassign [on xvmh 33.7 262.0] mx my
stack vmh $mx $my m3 m4
wire vmh m4 0.6 $mx $my 231.5 $my
stack vmh 231.5 $my m4 m5
lassign [on xhold 1.6 137.0] hx hy
wire vmh m5 1.6 231.5 $my 289.0 $my 289.0 $hy $hx $hy
stack vmh $hx $hy m3 m5

# HOLD, out_hold and hold_sw, out to the right edge
lassign [on xohold 3.93 161.0] ox oy
stack hold $ox $oy m3 m4
lassign [on xhold 12.74 144.0] hx hy
wire hold m4 0.6 $ox $oy $ox 151.0 297.2 151.0
wire hold m4 0.6 $hx 151.0 $hx $hy
stack hold $hx $hy m3 m4

# SFIN, out_hold to out_sf over the right side of the buffers
lassign [on xohold 10.5 166.0] ox oy
stack sfin $ox $oy m3 m5
lassign [at xout 11.1 11.8] sx sy
wire sfin m5 1.6 $ox $oy $ox $sy $sx $sy
stack sfin $sx $sy m1 m5

# OSENSE, out_sf's sense and gate, and OUT to the right edge
lassign [at xout 20.14 7.5] gx gy
stack osense $gx $gy m2 m4
lassign [at xout 38.7 7.5] sx sy
wire osense m4 0.6 $gx $gy $sx $sy
stack osense $sx $sy m3 m4
lassign [at xout 37.7 0.89] ox oy
stack out $ox $oy m3 m4
wire out m4 0.6 $ox $oy 297.2 $oy

# PD, bias and regulator
lassign [at xbias 5.3 18.5] px py
stack pd $px $py m3 m5
lassign [on xreg 56.02 307.0] rx ry
wire pd m5 1.6 $px $py $rx $py $rx $ry
stack pd $rx $ry m3 m5

# IREF
lassign [at xbias 1.685 0.9] ix iy
stack iref $ix $iy m2 m4

# bias's own VDD island, over out_sf to a met2 line down the right side
lassign [at xbias 13.46 18.0] vx vy
stack vdd $vx $vy m1 m5
wire vdd m5 1.6 $vx $vy 289.0 $vy
stack vdd 289.0 $vy m2 m5
wire vdd m2 0.8 289.0 $vy 289.0 196.8

# ==========================================================================
#  Ports
# ==========================================================================
pin vss  m2 150.0 95.9
pin vdd  m2 150.0 97.9
pin in   m4 $r1x $iny
pin out  m4 296.9 $oy
pin hold m4 296.9 151.0
pin pd   m5 120.0 $py
pin iref m4 $ix $iy

# Probe labels, text only: the nets that benches read by their names
foreach {net layer x y} [list x m4 223.6 120.0 y m4 208.0 180.0 vm m5 160.0 $y_vm vddi m5 100.0 270.0 ylead m4 150.0 208.0 in1 m3 $r1x 172.0] {
    box values [u $x] [u $y] [u $x] [u $y]
    label $net c $layer
}
select top cell
lassign [box values] x1 y1 x2 y2
set width  [expr {($x2 - $x1) / 200.0}]
set height [expr {($y2 - $y1) / 200.0}]
puts [format "hpf area: %.2f x %.2f um = %.0f um2" $width $height [expr {$width * $height}]]

# --------------------------------------------------------------------------
#  Output
# --------------------------------------------------------------------------
check
select top cell
file mkdir $outdir
gds write $outdir/$top.gds
