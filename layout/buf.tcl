# ==========================================================================
#  buf.tcl  --  Magic layout of buf
# ==========================================================================
# LAYOUT_OUT picks the folder of the GDS. Units are um. met1 runs
# vertically inside a strip, met2 carries the buses, met3 the risers.

set outdir [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
set top    buf

drc off
snap internal
load $top

source [file join [file dirname [info script]] draw.tcl]

# A device pair interleaved A B B A A B B A ..., each finger on a drain of
# its own device and the columns between them shared; count fingers each
proc abba {a b common gate_a gate_b length count} {
    set tokens [list $a]
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2 == 0} {
            lappend tokens $length/$gate_a $common $length/$gate_b $b
        } else {
            lappend tokens $length/$gate_b $common $length/$gate_a $a
        }
    }
    return $tokens
}


# ==========================================================================
#  Pair, in an isolated p-well at TAIL
# ==========================================================================
# The pair's body is TAIL, so it sits in a p-well of its own on a deep
# n-well tied to VDD. M1 and M2 are interleaved A B B A A B B A about one
# centroid, with a dummy at each end tied to the well.
set x0 2.0
set ptokens [concat {tail 0.4/tail tail |} [abba d1 out tail in fb 0.4 4] {| tail 0.4/tail tail}]
set dnw_y1 1.0
set wx1 $x0
set wy1 [expr {$dnw_y1 + 1.26}]
set pright [strip p nlvt [expr {$wx1 + 1.2}] [expr {$wy1 + 0.225 + [reach 2]}] 6.0 $ptokens {in fb} {d1 out} {tail}]
set well [list $wx1 $wy1 [expr {$pright + 1.2}] [expr {[strip_get p grail] + 0.225}]]
lassign [pocket {*}$well] dnw dnring
lassign $dnw x1 y1 x2 y2

# ==========================================================================
#  Tail
# ==========================================================================
# M5 beside the pocket, past the risers of D1 and OUT, on a tap ring of
# its own, with a dummy at each end
set xd1  [expr {$x2 + 0.4 + 1.0}]
set xout [expr {$xd1 + 1.0}]
set xt0  [expr {$xout + 1.0}]
set trail [expr {$y1 - 0.4 + 0.225}]
set ttokens {vss 1/vss vss}
foreach drain {tail tail tail tail} { lappend ttokens 1/nbf $drain 1/nbf vss }
lappend ttokens 1/vss vss
set tright [strip t n [expr {$xt0 + 1.2}] [expr {$trail + [reach 1]}] 2.0 $ttokens {nbf} {tail} {vss}]
set tright [expr {$tright + 1.2}]
ring p $xt0 [expr {$trail - 0.225}] $tright [expr {[strip_get t grail] + 0.225}]

# ==========================================================================
#  Mirror
# ==========================================================================
# M3 and M4 interleaved like the pair, on the deep n-well ring's top bar,
# with a dummy at each end.
set mrail [expr {[lindex $dnring 3] - 0.225}]
set mtokens [concat {vdd 1.5/vdd vdd |} [abba d1 out vdd d1 d1 1.5 8] {| vdd 1.5/vdd vdd}]
set mright [strip m plvt [expr {$x0 + 1.2}] [expr {$mrail + [reach 2]}] 8.0 $mtokens {d1} {d1 out} {vdd}]
set mright [expr {max($mright + 1.2, $tright)}]
set mtop [strip_get m grail]
ring n $x0 [expr {$mrail - 0.225}] $mright [expr {$mtop + 0.225}]
r nwell [expr {$x0 - 0.2}] [expr {$mrail - 0.425}] [expr {$mright + 0.2}] [expr {$mtop + 0.425}]

# ==========================================================================
#  Risers and ports
# ==========================================================================
riser $xd1  {p,s,d1 m,s,d1 m,g,d1}
riser $xout {p,s,out m,s,out}

# TAIL from the tail bus to the well's lower right corner
set xtail [expr {[lindex $well 2] - 0.225}]
set ywell [expr {$wy1 + 0.225}]
via1 $xtail $ywell
via2 $xtail $ywell
riser $xtail {t,s,tail} [list $ywell]

pin vss  m1 [expr {$tright - 0.225}] [expr {$trail + 2.0}]
pin vdd  m1 [expr {$x0 + 0.225}] [expr {$mrail + 3.0}]
pin nbf  m2 [on_bus t,g,nbf] [busy t,g,nbf]
pin in   m2 [on_bus p,g,in] [busy p,g,in]
pin fb   m2 [on_bus p,g,fb] [busy p,g,fb]
pin out  m3 $xout [on_riser $xout]

# probe labels, text only
foreach {net x} [list d1 $xd1 tail $xtail] {
    probe $net $x
}

buses
shorts
finish
