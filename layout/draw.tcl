# ==========================================================================
#  draw.tcl  --  drawing primitives of the project's Magic layouts
# ==========================================================================
# Sourced by every layout script. Units are um.

# --------------------------------------------------------------------------
#  Drawing primitives
# --------------------------------------------------------------------------
proc u {x} { return [expr {round($x * 200.0)}] }

proc r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc hwire {layer y x1 x2 w} { r $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }

# A horizontal met2 line of a named net, kept for the check of shorts:
# two lines of different nets that overlap are no spacing error in DRC.
set lines {}
proc line {net y x1 x2 w} {
    global lines
    hwire m2 $y $x1 $x2 $w
    lappend lines [list $net $y [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $w]
}
proc shorts {} {
    global lines
    set sorted [lsort -real -index 1 $lines]
    set count [llength $sorted]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $sorted $i] net y x1 x2 w
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $sorted $j] other yo xo1 xo2 wo
            if {$yo - $y >= 1.0} { break }
            if {$other eq $net || $yo - $y >= ($w + $wo) / 2.0 + 0.14} { continue }
            if {$xo1 < $x2 + 0.14 && $x1 < $xo2 + 0.14} { error "met2 of $net and $other meet at y $y, x $xo1" }
        }
    }
}
proc vwire {layer x y1 y2 w} { r $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    r $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} { square m1 $x $y 0.32; square m2 $x $y 0.32; square via1 $x $y 0.26 }
proc via2 {x y} { square m2 $x $y 0.38; square m3 $x $y 0.5;  square via2 $x $y 0.28 }
proc via3 {x y} { square m3 $x $y 0.5;  square m4 $x $y 0.5;  square via3 $x $y 0.32 }

proc pin {name layer x y} {
    square $layer $x $y 0.3
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make
}

# --------------------------------------------------------------------------
#  Taps
# --------------------------------------------------------------------------
# A bar of substrate or well tap (psd or nsd) with its contacts, li and a
# met1 strap on top; rings and rails are made of bars.
proc tapbar {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    r $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2.0}]
        r li   [expr {$x1 + 0.04}] [expr {$ym - 0.085}] [expr {$x2 - 0.04}] [expr {$ym + 0.085}]
        r $cont [expr {$x1 + 0.12}] [expr {$ym - 0.085}] [expr {$x2 - 0.12}] [expr {$ym + 0.085}]
        r viali [expr {$x1 + 0.12}] [expr {$ym - 0.085}] [expr {$x2 - 0.12}] [expr {$ym + 0.085}]
        r m1   [expr {$x1 + 0.06}] [expr {$ym - 0.115}] [expr {$x2 - 0.06}] [expr {$ym + 0.115}]
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        r li   [expr {$xm - 0.085}] [expr {$y1 + 0.04}] [expr {$xm + 0.085}] [expr {$y2 - 0.04}]
        r $cont [expr {$xm - 0.085}] [expr {$y1 + 0.12}] [expr {$xm + 0.085}] [expr {$y2 - 0.12}]
        r viali [expr {$xm - 0.085}] [expr {$y1 + 0.12}] [expr {$xm + 0.085}] [expr {$y2 - 0.12}]
        r m1   [expr {$xm - 0.115}] [expr {$y1 + 0.06}] [expr {$xm + 0.115}] [expr {$y2 - 0.06}]
    }
}

# ring of bars, 0.45 wide, outer edge on the given box
proc ring {kind x1 y1 x2 y2} {
    tapbar $kind $x1 $y1 $x2 [expr {$y1 + 0.45}]
    tapbar $kind $x1 [expr {$y2 - 0.45}] $x2 $y2
    tapbar $kind $x1 $y1 [expr {$x1 + 0.45}] $y2
    tapbar $kind [expr {$x2 - 0.45}] $y1 $x2 $y2
}

# --------------------------------------------------------------------------
#  Transistor strips
# --------------------------------------------------------------------------
# A strip is a row of fingers with its gate buses on one side and its
# source/drain buses on the other. Tokens name a source/drain net, a gate
# as L/net, or | for a break in the diffusion. Nets listed as rails are
# not bused: their met1 runs on to the tap bar beyond the buses.
set PITCH 0.66

array set KIND {
    nlvt {nmoslvt ndiff ndc}
    n    {nmos    ndiff ndc}
    plvt {pmoslvt pdiff pdc}
    p    {pmos    pdiff pdc}
}

proc strip {name kind x0 y0 w tokens gnets snets rails} {
    global KIND PITCH bus strips
    lassign $KIND($kind) gate diff cont
    set ng [llength $gnets]
    set ns [llength $snets]
    set Y [list apply {{y0 dy} { expr {$y0 + $dy} }} $y0]

    set gtop  [expr {$w + 1.0 + ($ng - 1) * $PITCH}]
    set sbot  [expr {-0.6 - ($ns - 1) * $PITCH}]
    set grail [expr {$gtop + 0.9}]
    set srail [expr {$sbot - 0.9}]
    dict set strips $name [dict create grail [{*}$Y $grail] srail [{*}$Y $srail]]
    for {set i 0} {$i < $ng} {incr i} {
        set bus($name,g,[lindex $gnets $i]) [list [{*}$Y [expr {$w + 1.0 + $i * $PITCH}]] {}]
    }
    for {set i 0} {$i < $ns} {incr i} {
        set bus($name,s,[lindex $snets $i]) [list [{*}$Y [expr {-0.6 - $i * $PITCH}]] {}]
    }

    set x $x0
    set start $x0
    foreach token $tokens {
        if {$token eq "|"} {
            r $diff $start [{*}$Y 0] $x [{*}$Y $w]
            set x [expr {$x + 0.4}]
            set start $x
            continue
        }
        if {[string match */* $token]} {
            lassign [split $token /] length net
            set x2 [expr {$x + $length}]
            r poly $x [{*}$Y -0.13] $x2 [{*}$Y [expr {$w + 0.5}]]
            r $gate $x [{*}$Y 0] $x2 [{*}$Y $w]
            r pc [expr {$x + 0.08}] [{*}$Y [expr {$w + 0.25}]] [expr {$x2 - 0.08}] [{*}$Y [expr {$w + 0.42}]]
            r li $x [{*}$Y [expr {$w + 0.25}]] $x2 [{*}$Y [expr {$w + 0.42}]]
            r viali [expr {$x + 0.08}] [{*}$Y [expr {$w + 0.25}]] [expr {$x2 - 0.08}] [{*}$Y [expr {$w + 0.42}]]
            r m1 [expr {$x + 0.02}] [{*}$Y [expr {$w + 0.22}]] [expr {$x2 - 0.02}] [{*}$Y [expr {$w + 0.45}]]
            set xc [expr {($x + $x2) / 2.0}]
            if {[lsearch $rails $net] >= 0} {
                vwire m1 $xc [{*}$Y [expr {$w + 0.3}]] [{*}$Y $grail] 0.26
            } else {
                set target [lindex $bus($name,g,$net) 0]
                vwire m1 $xc [{*}$Y [expr {$w + 0.3}]] $target 0.26
                via1 $xc $target
                lset bus($name,g,$net) 1 [concat [lindex $bus($name,g,$net) 1] $xc]
            }
            set x $x2
            continue
        }

        # source/drain column
        set net $token
        set xc [expr {$x + 0.145}]
        r li    [expr {$xc - 0.085}] [{*}$Y -0.02] [expr {$xc + 0.085}] [{*}$Y [expr {$w + 0.02}]]
        r $cont [expr {$xc - 0.085}] [{*}$Y 0.06]  [expr {$xc + 0.085}] [{*}$Y [expr {$w - 0.06}]]
        r viali [expr {$xc - 0.085}] [{*}$Y 0.06]  [expr {$xc + 0.085}] [{*}$Y [expr {$w - 0.06}]]
        r m1    [expr {$xc - 0.115}] [{*}$Y 0]     [expr {$xc + 0.115}] [{*}$Y $w]
        if {[lsearch $rails $net] >= 0} {
            vwire m1 $xc [{*}$Y $w] [{*}$Y $srail] 0.26
        } else {
            set target [lindex $bus($name,s,$net) 0]
            vwire m1 $xc [{*}$Y $w] $target 0.26
            via1 $xc $target
            lset bus($name,s,$net) 1 [concat [lindex $bus($name,s,$net) 1] $xc]
        }
        set x [expr {$x + 0.29}]
    }
    r $diff $start [{*}$Y 0] $x [{*}$Y $w]
    dict set strips $name left $x0
    dict set strips $name right $x
    return $x
}

# Draw every bus from its first to its last tap, riser and via included
proc buses {} {
    global bus
    foreach key [array names bus] {
        lassign $bus($key) y xs
        if {[llength $xs] == 0} { error "bus $key has no taps" }
        set xs [lsort -real $xs]
        line [lindex [split $key ,] 2] $y [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] 0.32
    }
}

# A met3 riser at x joining the buses named strip,side,net
proc riser {x keys {extra {}}} {
    global bus riser_ys
    set ys $extra
    foreach key $keys {
        if {![info exists bus($key)]} { error "no bus $key" }
        set y [lindex $bus($key) 0]
        via2 $x $y
        lset bus($key) 1 [concat [lindex $bus($key) 1] $x]
        lappend ys $y
    }
    set ys [lsort -real $ys]
    set riser_ys($x) $ys
    vwire m3 $x [expr {[lindex $ys 0] - 0.25}] [expr {[lindex $ys end] + 0.25}] 0.5
}

# points on plain metal, between the first two vias of a bus or a riser
proc on_bus {key} {
    global bus
    set xs [lsort -real [lindex $bus($key) 1]]
    return [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
}
proc on_riser {x} {
    global riser_ys
    return [expr {([lindex $riser_ys($x) 0] + [lindex $riser_ys($x) 1]) / 2.0}]
}

proc busy {key} { global bus; return [lindex $bus($key) 0] }
proc strip_get {name key} { global strips; return [dict get $strips $name $key] }

# depth from a strip's diffusion edge to the rail on its bus side
proc reach {n} { global PITCH; return [expr {0.6 + ($n - 1) * $PITCH + 0.9}] }

# height of a strip with its buses and rails
proc span {w ng ns} { global PITCH; return [expr {[reach $ns] + $w + 1.0 + ($ng - 1) * $PITCH + 0.9}] }

# x of a net's track in a channel of 1 um pitch
proc track {channel nets net} {
    set index [lsearch $nets $net]
    if {$index < 0} { error "no track for $net" }
    return [expr {$channel + $index * 1.0}]
}

# Channel tracks by the left-edge rule: each connection {net pins} takes
# the lowest track that is free over its span. Returns {net track pins}.
proc channel {connections} {
    set spans {}
    foreach connection $connections {
        lassign $connection net pins
        set xs [lsort -real [lmap pin $pins { lindex $pin 0 }]]
        lappend spans [list [lindex $xs 0] [lindex $xs end] $net $pins]
    }
    set ends {}
    set routed {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span x1 x2 net pins
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.62 > $x1} { incr track }
        if {$track == [llength $ends]} { lappend ends $x2 } else { lset ends $track $x2 }
        lappend routed [list $net $track $pins]
    }
    return [list [llength $ends] $routed]
}

# MIM capacitor, bottom plate on met3 with a lip on the right, top on met4
proc mim {x y size} {
    set x2 [expr {$x + $size}]
    set y2 [expr {$y + $size}]
    r m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x2 + 1.0}] [expr {$y2 + 0.3}]
    r mimcap $x $y $x2 $y2
    r mimcapcontact [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    r m4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x2 - 0.195}] [expr {$y2 - 0.195}]
}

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

# --------------------------------------------------------------------------
#  Isolated p-well
# --------------------------------------------------------------------------
# A p-tap ring on the well box, deep n-well 1.26 um outside it, its n-well
# frame and an n-tap ring. Returns the deep n-well box and the n-tap ring.
proc pocket {x1 y1 x2 y2} {
    ring p $x1 $y1 $x2 $y2
    set dnw [list [expr {$x1 - 1.26}] [expr {$y1 - 1.26}] [expr {$x2 + 1.26}] [expr {$y2 + 1.26}]]
    lassign $dnw x1 y1 x2 y2
    r dnwell $x1 $y1 $x2 $y2
    r nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y1 + 1.03}]
    r nwell [expr {$x1 - 0.4}] [expr {$y2 - 1.03}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    r nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x1 + 1.03}] [expr {$y2 + 0.4}]
    r nwell [expr {$x2 - 1.03}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    set tap [list [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]]
    ring n {*}$tap
    return [list $dnw $tap]
}

# --------------------------------------------------------------------------
#  Probe labels and output
# --------------------------------------------------------------------------
# a text label on a riser at x, no port: an inner net that benches read
proc probe {net x} {
    box values [u $x] [u [on_riser $x]] [u $x] [u [on_riser $x]]
    label $net c m3
}

proc finish {} {
    global outdir top
    select top cell
    file mkdir $outdir
    gds write $outdir/$top.gds
}
