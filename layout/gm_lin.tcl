# ==========================================================================
#  gm_lin.tcl  --  Magic layout of gm_lin_n and gm_lin_p
# ==========================================================================
# POLARITY (n or p) picks the cell and LAYOUT_OUT the folder of its GDS.
# Units are um. met1 runs vertically inside a block, met2 carries the
# horizontal buses, met3 the vertical risers and met4 the MIM top plates.

set polarity [expr {[info exists ::env(POLARITY)] ? $::env(POLARITY) : "n"}]
set outdir   [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
set top      gm_lin_$polarity

drc off
snap internal
load $top

source [file join [file dirname [info script]] draw.tcl]


# ==========================================================================
#  Mirror array (pfets)
# ==========================================================================
# The three units' mirrors M3 and M4, each stacked with its cascode
# (M3c, M4c) in one diffusion, as doublets that share the outer VDD
# contacts. 48 doublets on 4 strips, placed point-symmetric about the
# array centre, so each unit's M3 and M4 and all three units share one
# centroid. The mirror ratio sets each unit's output offset and the
# cancellation rests on the three units' currents matching.
proc doublet {side unit} {
    if {$side == 3} { set drain d1$unit } else { set drain out }
    return [list 1/d1$unit m${side}d$unit 0.5/pcas $drain 0.5/pcas m${side}d$unit 1/d1$unit vdd]
}
set mirror_rows {
    {a3 b3 c3 a4 b4 c4 a3 b3 c3 a4 b4 c4}
    {a4 b4 c4 a3 b3 c3 a4 b4 c4 a3 b3 c3}
}
lappend mirror_rows [lreverse [lindex $mirror_rows 1]] [lreverse [lindex $mirror_rows 0]]


set px0 0.0
set py0 0.0
set pgates {d1a d1b d1c pcas}
set psds   {m3da m3db m3dc m4da m4db m4dc d1a d1b d1c out}
set prails [list $py0]
for {set row 3} {$row >= 0} {incr row -1} {
    set tokens {vdd 1/vdd vdd}
    foreach cell [lindex $mirror_rows $row] {
        lappend tokens {*}[doublet [string index $cell 1] [string index $cell 0]]
    }
    lappend tokens 1/vdd vdd
    set y0 [expr {[lindex $prails end] + [reach [llength $psds]]}]
    set pright [strip p$row plvt [expr {$px0 + 1.2}] $y0 10.0 $tokens $pgates $psds {vdd}]
    lappend prails [strip_get p$row grail]
}
set pright [expr {$pright + 1.2}]
set ptop [lindex $prails end]
foreach y $prails { tapbar n $px0 [expr {$y - 0.225}] $pright [expr {$y + 0.225}] }
tapbar n $px0 [expr {$py0 - 0.225}] [expr {$px0 + 0.45}] [expr {$ptop + 0.225}]
tapbar n [expr {$pright - 0.45}] [expr {$py0 - 0.225}] $pright [expr {$ptop + 0.225}]
r nwell [expr {$px0 - 0.2}] [expr {$py0 - 0.425}] [expr {$pright + 0.2}] [expr {$ptop + 0.425}]

# Risers of the mirror array's own nets run over the array; only D1 and
# OUT cross to the pair array, in the channel between the two.
set x [expr {$pright - 3.0}]
foreach net {m3da m3db m3dc m4da m4db m4dc pcas} {
    riser $x [lmap row {0 1 2 3} { list p$row,[expr {$net eq "pcas" ? "g" : "s"}],$net }]
    set pcas_x $x
    set x [expr {$x - 4.0}]
}
set pchannel [expr {$pright + 1.0}]
set pnets {d1a d1b d1c out}

# ==========================================================================
#  Pair array (nfets)
# ==========================================================================
# Cascodes on top, the six pair devices in the middle and the tails at the
# bottom, each strip between two VSS rails.
#
# Pairs: one island for each unit's M1 and M2, which share the tail node.
# Islands run a b c c b a, then the same mirrored, so each device's four
# fingers sit symmetric about the strip centre and every unit's M1 and M2
# and the three units share it. The pair sets the cancellation: the units'
# gm must track to well under 1 %, and the taps drive these gates.
array set gate_of {
    n {a {tap1 ref} b {tap1 ref} c {ref tapc}}
    p {a {ref tap1} b {ref tap1} c {tapc ref}}
}
proc pair_island {unit gates mirrored} {
    lassign $gates inp inn
    if {$mirrored} { return [list c2$unit 0.5/$inn cs$unit 0.5/$inp c1$unit |] }
    return [list c1$unit 0.5/$inp cs$unit 0.5/$inn c2$unit |]
}
set dummy5 {vss 0.5/vss vss 0.5/vss vss |}
set p_tokens $dummy5
foreach mirrored {0 1} {
    foreach unit {a b c c b a} {
        lappend p_tokens {*}[pair_island $unit [dict get $gate_of($polarity) $unit] $mirrored]
    }
}
lappend p_tokens {*}[lrange $dummy5 0 end-1]

# Cascodes: one island a device, M1c a b c then M2c c b a, so each unit's
# two cascodes share the centre too.
set c_tokens $dummy5
foreach unit {a b c} { lappend c_tokens c1$unit 0.5/ncas d1$unit 0.5/ncas c1$unit | }
foreach unit {c b a} { lappend c_tokens c2$unit 0.5/ncas out 0.5/ncas c2$unit | }
lappend c_tokens {*}[lrange $dummy5 0 end-1]

# Tails: doublets a b c c b a in one diffusion on shared VSS contacts.
set t_tokens {vss 1/vss vss}
foreach unit {a b c c b a} { lappend t_tokens 1/nb cs$unit 1/nb vss }
lappend t_tokens 1/vss vss


set nstrips {
    t  n    10.0 {nb}             {csa csb csc}
    p  nlvt  5.0 {tap1 ref tapc}  {c1a c1b c1c c2a c2b c2c csa csb csc}
    c  nlvt 10.0 {ncas}           {c1a c1b c1c c2a c2b c2c d1a d1b d1c out}
}
set nheight 0
foreach {name kind w gnets snets} $nstrips { set nheight [expr {$nheight + [span $w [llength $gnets] [llength $snets]]}] }
set nx0 [expr {$pchannel + [llength $pnets] * 1.0}]
# The pair gate buses come out level with the top resistor row, clear of
# the resistor array's track regions (checked below), and the cascodes'
# D1 and OUT buses clear of the mirror array's in the channel (shorts).
set ny0 [expr {$ptop - 40.2}]
set nrails [list $ny0]
set nright 0
foreach {name kind w gnets snets} $nstrips {
    set y0 [expr {[lindex $nrails end] + [reach [llength $snets]]}]
    set right [strip n$name $kind [expr {$nx0 + 1.2}] $y0 $w [set ${name}_tokens] $gnets $snets {vss}]
    lappend nrails [strip_get n$name grail]
    set nright [expr {max($nright, $right + 1.2)}]
}
set ntop [lindex $nrails end]

# Amplifier nfets Mn, beside the cascodes on the cascodes' VSS rail
set mn_tokens {o1 1/sum1 vss 1/sumc oc}
set y0 [expr {[strip_get nc srail] + [reach 2]}]
strip mn n [expr {[strip_get nc right] + 2.0}] $y0 1.0 $mn_tokens {sum1 sumc} {o1 oc} {vss}

# Tap trim gate in an isolated p-well, beside the tails
# Its body is REF, so it sits on a deep n-well of its own, tied to VDD.
set xdum_tokens {ref 0.5/tapc ref 0.5/tapc ref 0.5/tapc ref 0.5/tapc ref}
set xdx [expr {[strip_get nt right] + 4.0}]
set xdy [expr {([strip_get nt srail] + [strip_get nt grail]) / 2.0 - 4.095}]
set xright [strip xd nlvt [expr {$xdx + 1.2}] [expr {$xdy + 0.225 + [reach 0]}] 5.0 $xdum_tokens {tapc} {} {ref}]
set xdring [list $xdx $xdy [expr {$xright + 1.2}] [expr {[strip_get xd grail] + 0.225}]]
lassign [pocket {*}$xdring] dnw xdn
lassign $dnw x1 y1 x2 y2
set nright [expr {max($nright, $x2 + 0.4 + 1.0)}]

foreach y $nrails { tapbar p $nx0 [expr {$y - 0.225}] $nright [expr {$y + 0.225}] }
tapbar p $nx0 [expr {$ny0 - 0.225}] [expr {$nx0 + 0.45}] [expr {$ntop + 0.225}]
tapbar p [expr {$nright - 0.45}] [expr {$ny0 - 0.225}] $nright [expr {$ntop + 0.225}]

# Risers of the pair array's own nets run over the array
set x [expr {$nx0 + 3.0}]
foreach net {c1a c1b c1c c2a c2b c2c} {
    riser $x [list np,s,$net nc,s,$net]
    set x [expr {$x + 2.37}]
}
foreach net {csa csb csc} {
    riser $x [list np,s,$net nt,s,$net]
    set x [expr {$x + 2.37}]
}
foreach net {d1a d1b d1c} {
    riser [track $pchannel $pnets $net] [concat {*}[lmap row {0 1 2 3} { list p$row,g,$net p$row,s,$net }] nc,s,$net]
}
riser [track $pchannel $pnets out] [concat [lmap row {0 1 2 3} { list p$row,s,out }] nc,s,out]

# ==========================================================================
#  Resistor array (res_high_po, 1.41 x 10.5 um units)
# ==========================================================================
# Every unit of both amplifiers' strings in one array: I and J are the
# input strings (18 and 14 units), A and C the feedback halves to the tap,
# B and D the halves from tap to output (9 each). The map is point-
# symmetric about its centre, the four odd units of A to D sitting in the
# four middle cells, so each amplifier's input and feedback strings share
# the centroid and the tap ratios of both amplifiers track. A dummy unit
# ends every row. Each string runs along rows 0-1 and again along rows
# 2-3, its ends and middle brought out on the left.
set rmap {
    IJACBDIJIAJCIBDIJ
    ACIBJDICAJIACBDJI
    IJDBCAIJBDIDJBICA
    JIDBICJAIJIDBCAJI
}
set rstrings {I {in sum1} A {sum1 tap1} B {tap1 o1} J {aux sumc} C {sumc tapc} D {tapc oc}}
set RPITCH 1.89

# Tracks are 0.2 um wide, so they couple less to their neighbours: every
# fF on a string node delays its amplifier (doc/failures/layout_string_load.rst).
set TRACK $PITCH

# unit at its centre: poly-resistor contacts, body and met1 heads
proc resistor {xc yc} {
    foreach s {1 -1} {
        r xpc   [expr {$xc - 0.705}] [expr {$yc + $s * 5.17}]  [expr {$xc + 0.705}] [expr {$yc + $s * 7.33}]
        r viali [expr {$xc - 0.625}] [expr {$yc + $s * 5.255}] [expr {$xc + 0.625}] [expr {$yc + $s * 7.24}]
        r m1    [expr {$xc - 0.655}] [expr {$yc + $s * 5.195}] [expr {$xc + 0.655}] [expr {$yc + $s * 7.30}]
    }
    r xhrpoly [expr {$xc - 0.705}] [expr {$yc - 5.17}] [expr {$xc + 0.705}] [expr {$yc + 5.17}]
}


# channel between the pair array and the resistor array
# The -1 amplifier's risers sit left of REF and the other's right of it,
# so no riser of one runs beside a riser of the other; coupling between
# the two taps moves their ratio.
set rnodes {tap1 in sum1 o1 Im Am Bm ref Cm Dm oc sumc aux tapc}
set rchannel [expr {$nright + 1.0}]
set rx0 [expr {$rchannel + [llength $rnodes] * 1.0}]
proc rcolumn {k} { global rx0 RPITCH; return [expr {$rx0 + 1.755 + $k * $RPITCH}] }

# pins of a unit's head: {region x kind}, kind is where the head lies
proc head {row k side} {
    set x [rcolumn $k]
    if {$side eq "T"} { return [list $row [expr {$x + 0.35}] below] }
    return [list [expr {$row + 1}] [expr {$x - 0.35}] above]
}

set nodepins [dict create]
proc attach {node pin} {
    global nodepins
    lassign $pin region x kind
    dict lappend nodepins $node [list $region $x $kind]
}

foreach {label ends} $rstrings {
    lassign $ends first last
    foreach half {0 1} {
        set upper [expr {2 * $half}]
        set lower [expr {$upper + 1}]
        set chain {}
        for {set k 1} {$k <= 17} {incr k} {
            if {[string index [lindex $rmap $upper] [expr {$k - 1}]] eq $label} { lappend chain [list $upper $k] }
        }
        set count [llength $chain]
        for {set k 17} {$k >= 1} {incr k -1} {
            if {[string index [lindex $rmap $lower] [expr {$k - 1}]] eq $label} { lappend chain [list $lower $k] }
        }
        set side [expr {$count % 2 || $count == 0 ? "T" : "B"}]
        set node [expr {$half ? "${label}m" : $first}]
        for {set i 0} {$i < [llength $chain]} {incr i} {
            lassign [lindex $chain $i] row k
            set exit [expr {$side eq "T" ? "B" : "T"}]
            set next [expr {$i == [llength $chain] - 1 ? ($half ? $last : "${label}m") : "$label$half.$i"}]
            attach $node [head $row $k $side]
            attach $next [head $row $k $exit]
            set node $next
            if {$i + 1 < [llength $chain] && [lindex $chain [expr {$i + 1}] 0] != $row} {
                if {$exit ne "B"} { error "string $label leaves row $row upwards" }
                set side T
            } else {
                set side $exit
            }
        }
    }
}

# connections of each region, with the risers of the nodes that leave it
set outside {in sum1 tap1 o1 aux sumc tapc oc}
array set regions {0 {} 1 {} 2 {} 3 {} 4 {}}
set rrisers [dict create]
dict for {node pins} $nodepins {
    set byregion [dict create]
    foreach pin $pins { dict lappend byregion [lindex $pin 0] [lrange $pin 1 2] }
    set leaves [expr {[lsearch $outside $node] >= 0 || [dict size $byregion] > 1}]
    dict for {region list} $byregion {
        if {$leaves} {
            lappend list [list [track $rchannel $rnodes $node] riser]
            dict lappend rrisers $node $region
        }
        lappend regions($region) [list $node $list]
    }
}
set rtracks {}
foreach region {0 1 2 3 4} { lappend rtracks {*}[list [channel $regions($region)]] }

# rows and regions from the bottom up
set ry0 0.0
set y [expr {$ry0 + 0.75}]
array set region_base {}
array set row_centre {}
for {set region 4} {$region >= 0} {incr region -1} {
    set region_base($region) $y
    set tracks [lindex $rtracks $region 0]
    set y [expr {$y + 1.4 + ($tracks - 1) * $TRACK}]
    if {$region > 0} {
        set row_centre([expr {$region - 1}]) [expr {$y + 7.33}]
        set y [expr {$y + 14.66}]
    }
}
set rtop [expr {$y + 0.75}]
set rright [expr {[rcolumn 18] + 1.755}]

# units, dummies tied to the ring at both heads
for {set row 0} {$row < 4} {incr row} {
    for {set k 0} {$k <= 18} {incr k} { resistor [rcolumn $k] $row_centre($row) }
    foreach s {1 -1} {
        set yh [expr {$row_centre($row) + $s * 6.25}]
        hwire m1 $yh [expr {$rx0 + 0.1}] [expr {[rcolumn 0] - 0.3}] 0.6
        hwire m1 $yh [expr {[rcolumn 18] + 0.3}] [expr {$rright - 0.1}] 0.6
    }
}
ring p $rx0 $ry0 $rright $rtop

# tracks, stubs to the unit heads and the vias to the risers
set rriser_y [dict create]
for {set region 0} {$region <= 4} {incr region} {
    foreach routed [lindex $rtracks $region 1] {
        lassign $routed net track pins
        set yt [expr {$region_base($region) + 0.7 + $track * $TRACK}]
        set xs [lsort -real [lmap pin $pins { lindex $pin 0 }]]
        line $net $yt [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] 0.2
        foreach pin $pins {
            lassign $pin x kind
            switch $kind {
                below {
                    set yh [expr {$row_centre($region) + 7.0}]
                    vwire m1 $x $yh $yt 0.2
                    via1 $x $yt
                }
                above {
                    set yh [expr {$row_centre([expr {$region - 1}]) - 7.0}]
                    vwire m1 $x $yh $yt 0.2
                    via1 $x $yt
                }
                riser {
                    via2 $x $yt
                    dict lappend rriser_y $net $yt
                }
            }
        }
    }
}

# ==========================================================================
#  Amplifier pfets
# ==========================================================================
# Both inverters' Mp in one strip on their own n-well at VDDI, their
# sources shared, next to the channel that brings SUM and the outputs.
set mp_tokens {vddi}
foreach {gate drain} {sum1 o1 sumc oc} {
    for {set i 0} {$i < 4} {incr i} { lappend mp_tokens 0.6/$gate $drain 0.6/$gate vddi }
}
set mx0 [expr {$rchannel - 21.0}]
set my0 20.8
set mright [strip mp plvt [expr {$mx0 + 1.2}] [expr {$my0 + [reach 2]}] 12.0 $mp_tokens {sum1 sumc} {o1 oc} {vddi}]
set mright [expr {$mright + 1.2}]
set mtop [strip_get mp grail]
ring n $mx0 [expr {$my0 - 0.225}] $mright [expr {$mtop + 0.225}]
r nwell [expr {$mx0 - 0.2}] [expr {$my0 - 0.425}] [expr {$mright + 0.2}] [expr {$mtop + 0.425}]

# ==========================================================================
#  MIM capacitors
# ==========================================================================
# One row for each amplifier, Ci, Cfa and Cfb from left to right, in the
# corner below the pair array, clear of the resistors and of every
# device. Each cap's top plate lands on the bottom plate of the one on its
# left (SUM and TAP), through a lip that carries the via3; the outer
# plates and the lips feed met2 lines to the channel.

# Each lip and the outer pad feed a met2 line at a height of its own.
# All of them lie level with the lowest resistor row, where no track of
# the array comes out into the channel.
set feeders {}
set mimright 0
set cx0 [expr {$nx0 + 2.2}]
foreach {row input sizes nets steps} {
    0 aux {6.24 7.75 7.75} {sumc tapc oc} {4.8 5.5 6.2 6.9}
    1 in  {5.5  7.75 7.75} {sum1 tap1 o1} {0.5 1.2 1.9 2.6}
} {
    set y [expr {1.2 + $row * 10.25}]
    set x $cx0
    set previous {}
    foreach size $sizes net $nets step [lrange $steps 0 2] {
        mim $x $y $size
        if {$previous ne {}} {
            # top plate to the lip of the cap on the left
            set xl [expr {$previous + 0.66}]
            hwire m4 [expr {$y + 3.5}] $xl [expr {$x + 0.5}] 1.0
            via3 $xl [expr {$y + 3.5}]
        } else {
            # first top plate out to a pad of its own
            set xl [expr {$x - 2.2}]
            set yp [expr {$y + [lindex $steps 3]}]
            hwire m4 [expr {$y + 3.5}] $xl [expr {$x + 0.5}] 1.0
            via3 $xl [expr {$y + 3.5}]
            vwire m3 $xl [expr {min($y + 3.25, $yp - 0.25)}] [expr {max($y + 3.75, $yp + 0.25)}] 0.5
            via2 $xl $yp
            lappend feeders [list $input $xl $yp]
        }
        set right [expr {$x + $size}]
        via2 [expr {$right + 0.66}] [expr {$y + $step}]
        lappend feeders [list $net [expr {$right + 0.66}] [expr {$y + $step}]]
        set previous $right
        set x [expr {$right + 2.5}]
    }
    set mimright [expr {max($mimright, $previous + 1.0)}]
}

# ==========================================================================
#  Channel between the pair array and the resistor array
# ==========================================================================
foreach feeder $feeders {
    lassign $feeder net x y
    set xr [track $rchannel $rnodes $net]
    line $net $y [expr {$x - 0.19}] [expr {$xr + 0.19}] 0.32
    via2 $xr $y
    dict lappend rriser_y $net $y
}

# trim gate's p-well to REF
lassign $xdring x1 y1 x2 y2
set y [expr {$y2 - 2.4}]
via1 [expr {$x2 - 0.225}] $y
line ref $y [expr {$x2 - 0.385}] [track $rchannel $rnodes ref] 0.32
dict lappend rriser_y ref $y
via2 [track $rchannel $rnodes ref] $y

# Mp's buses drop to the feeders just right of the caps, since they span
# the track regions on their way to the channel
set x [expr {$rchannel - 3.3}]
if {$x < $mimright + 1.54} { error "no room for Mp's risers beside the caps" }
foreach net {sum1 sumc o1 oc} {
    set side [expr {[string match sum* $net] ? "g" : "s"}]
    set y [lindex [lmap feeder $feeders { if {[lindex $feeder 0] eq $net} { lindex $feeder 2 } else { continue } }] 0]
    via2 $x $y
    riser $x [list mp,$side,$net] [list $y]
    set x [expr {$x + 0.8}]
}

array set rbuses {
    ref  {np,g,ref}
    tap1 {np,g,tap1}
    tapc {np,g,tapc xd,g,tapc}
    sum1 {mn,g,sum1}
    sumc {mn,g,sumc}
    o1   {mn,s,o1}
    oc   {mn,s,oc}
}
# Lines from the left reach past the risers of other nets, so none may lie
# level with a track region whose tracks come out into the channel.
proc clear_of_tracks {what y} {
    global region_base rtracks TRACK
    for {set region 0} {$region <= 4} {incr region} {
        lassign [lindex $rtracks $region] count routed
        set out [llength [lsearch -all -glob $routed {* riser*}]]
        if {$out == 0} { continue }
        set low [expr {$region_base($region) + 0.2}]
        set high [expr {$region_base($region) + 1.2 + ($count - 1) * $TRACK}]
        if {$y > $low && $y < $high} { error "$what at y $y runs into track region $region" }
    }
}
foreach {net keys} [array get rbuses] {
    foreach key $keys { clear_of_tracks $key [busy $key] }
}
foreach feeder $feeders { clear_of_tracks "feeder [lindex $feeder 0]" [lindex $feeder 2] }
clear_of_tracks "REF line" [lindex [dict get $rriser_y ref] 0]

foreach net $rnodes {
    if {![dict exists $rriser_y $net] && ![info exists rbuses($net)]} { continue }
    set keys [expr {[info exists rbuses($net)] ? $rbuses($net) : {}}]
    set extra [expr {[dict exists $rriser_y $net] ? [dict get $rriser_y $net] : {}}]
    riser [track $rchannel $rnodes $net] $keys $extra
}

# ==========================================================================
#  Supplies
# ==========================================================================
# VDD to the trim gate's deep n-well ring, level with the diffusion of
# both the mirror strip and the tail strip, where neither has a bus
lassign $xdn x1 y1 x2 y2
set low  [expr {max([strip_get p1 srail] + [reach 10], [strip_get nt srail] + [reach 3]) + 0.5}]
set high [expr {min([strip_get p1 srail] + [reach 10], [strip_get nt srail] + [reach 3]) + 9.5}]
set yv [expr {($low + $high) / 2.0}]
if {$yv < $low || $yv > $high || $yv < $y1 + 0.5 || $yv > $y2 - 0.5} { error "no clear height for the VDD line" }
via1 [expr {$pright - 0.225}] $yv
line vdd $yv [expr {$pright - 0.385}] [expr {$x1 + 0.385}] 0.32
via1 [expr {$x1 + 0.225}] $yv

# VSS of the resistor array's ring to the pair array's, over the channel
set yt [expr {$rtop - 0.225}]
foreach x [list [expr {$nright - 0.225}] [expr {$rx0 + 0.225}]] {
    via1 $x $yt; via2 $x $yt; via3 $x $yt
}
hwire m4 $yt [expr {$nright - 0.225}] [expr {$rx0 + 0.225}] 0.5

# ==========================================================================
#  Ports
# ==========================================================================
pin vdd  m1 [expr {$px0 + 0.325}] [expr {$py0 + 5.0}]
pin vss  m1 [expr {$nx0 + 0.325}] [expr {$ny0 + 5.0}]
pin vddi m1 [expr {$mx0 + 0.325}] [expr {$my0 + 5.0}]
foreach net {in aux ref} {
    set x [track $rchannel $rnodes $net]
    pin $net m3 $x [on_riser $x]
}
set x [track $pchannel $pnets out]
pin out  m3 $x [on_riser $x]
pin pcas m3 $pcas_x [on_riser $pcas_x]
pin nb   m2 [on_bus nt,g,nb] [busy nt,g,nb]
pin ncas m2 [on_bus nc,g,ncas] [busy nc,g,ncas]

# Probe labels, text only and no ports: the inner nets that benches read
# by their schematic names (im3 the taps, startup the amplifier outputs,
# stability the amplifier inputs where it opens their loops), so that the
# project's own extraction names them.
foreach {net name} {tap1 tap1 tapc tapc o1 amp1 oc ampc sum1 sum1 sumc sumc} {
    set x [track $rchannel $rnodes $net]
    probe $name $x
}

buses
shorts
finish
