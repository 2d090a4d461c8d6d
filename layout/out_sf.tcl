# ==========================================================================
#  out_sf.tcl  --  Magic layout of out_sf
# ==========================================================================
# LAYOUT_OUT picks the folder of the GDS. Units are um. met1 runs
# vertically inside a strip, met2 carries the buses, met3 the risers and
# met4 the MIM top plates.

set outdir [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
set top    out_sf

drc off
snap internal
load $top

source [file join [file dirname [info script]] draw.tcl]

# --------------------------------------------------------------------------
#  Poly resistor unit
# --------------------------------------------------------------------------
# res_high_po of the given width, body of the given length centred on
# xc yc, heads with their met1 above and below
proc resistor {xc yc length width} {
    set body [expr {$length / 2.0 - 0.08}]
    set h [expr {$width / 2.0}]
    foreach s {1 -1} {
        set near [expr {$yc + $s * $body}]
        set far  [expr {$yc + $s * ($body + 2.16)}]
        r xpc   [expr {$xc - $h}] $near [expr {$xc + $h}] $far
        r viali [expr {$xc - $h + 0.08}] [expr {$near + $s * 0.085}] [expr {$xc + $h - 0.08}] [expr {$far - $s * 0.09}]
        r m1    [expr {$xc - $h + 0.05}] [expr {$near + $s * 0.025}] [expr {$xc + $h - 0.05}] [expr {$far - $s * 0.03}]
    }
    r xhrpoly [expr {$xc - $h}] [expr {$yc - $body}] [expr {$xc + $h}] [expr {$yc + $body}]
}
# y of a unit's head centre, s = 1 upper, -1 lower
proc head_y {yc length s} { return [expr {$yc + $s * ($length / 2.0 + 1.0)}] }


# ==========================================================================
#  Bottom row: bias sinks and M2
# ==========================================================================
# M8, the six fingers of M7 and M6 share one diffusion on NBF; M2, the
# follower's sink, sits at the right end next to the loop.
set xs    1.2
set brail 0.0
set btokens {vss 1/vss vss | out 1/nbf vss}
foreach drain {sense vss sense vss sense vss} { lappend btokens 1/nbf $drain }
lappend btokens 1/nbf pb | vss 1/vss vss
set bright [strip bias n [expr {$xs + 1.2}] [expr {$brail + [reach 3]}] 2.0 $btokens {nbf} {pb sense out} {vss}]
set bgrail [strip_get bias grail]

set stokens {vss 0.5/vss vss}
for {set i 0} {$i < 8} {incr i} { lappend stokens 0.5/gate out 0.5/gate vss }
lappend stokens 0.5/vss vss
set sright [strip sink nlvt [expr {$bright + 1.5}] [expr {$brail + [reach 1]}] 5.0 $stokens {gate} {out} {vss}]
set btop [strip_get sink grail]

# the dummies' gates on to the top rail, above the lower gate rail
foreach x [list [expr {$xs + 1.2 + 0.79}] [expr {$bright - 0.79}]] { vwire m1 $x $bgrail $btop 0.26 }

# ==========================================================================
#  Mirror rows and M3
# ==========================================================================
# M4 in two rows of fingers on one gate bus, M5 in the middle of the lower
# row, dummies at the row ends. M3 (eight 2 um fingers) ends the upper
# row, level with the pocket of M1 below it.
set mrail [expr {$btop + 0.225 + 1.0 + 1.26 + 0.225 + [reach 1] + 9.0 + 1.9 + 0.225 + 1.26 + 0.085 - 0.225}]
set atokens {vdd 0.5/vdd vdd}
for {set i 0} {$i < 6} {incr i} { lappend atokens 0.5/pb n1 0.5/pb vdd }
lappend atokens 0.5/pb pb 0.5/pb vdd
for {set i 0} {$i < 7} {incr i} { lappend atokens 0.5/pb n1 0.5/pb vdd }
lappend atokens 0.5/vdd vdd
set aright [strip ma p [expr {$xs + 1.2}] [expr {$mrail + [reach 2]}] 4.0 $atokens {pb} {n1 pb} {vdd}]
set arail [strip_get ma grail]

set btokens {vdd 0.5/vdd vdd}
for {set i 0} {$i < 14} {incr i} { lappend btokens 0.5/pb n1 0.5/pb vdd }
lappend btokens 0.5/vdd vdd
set mright [strip mb p [expr {$xs + 1.2}] [expr {$arail + [reach 1]}] 4.0 $btokens {pb} {n1} {vdd}]
set ttop [strip_get mb grail]

set qtokens {n1}
foreach drain {sense n1 sense n1 sense n1 sense n1} { lappend qtokens 0.5/out $drain }
set qright [strip amp plvt [expr {$mright + 1.5}] [expr {$arail + [reach 2]}] 2.0 $qtokens {out} {sense n1} {}]
set xb [expr {max($qright, $sright) + 1.2}]
ring n $xs [expr {$mrail - 0.225}] $xb [expr {$ttop + 0.225}]
tapbar n $xs [expr {$arail - 0.225}] $xb [expr {$arail + 0.225}]
r nwell [expr {$xs - 0.2}] [expr {$mrail - 0.425}] [expr {$xb + 0.2}] [expr {$ttop + 0.425}]

# ==========================================================================
#  M1, in an isolated p-well at OUT
# ==========================================================================
# M1's body is OUT, so it sits in a p-well of its own on a deep n-well
# tied to VDD, whose ring's top bar is the mirror rows' bottom rail. It
# lies at the right end, under M3 and over M2.
set ww [expr {5 * 0.29 + 4 * 0.2 + 2.4}]
set wx2 [expr {$xb - 1.66 - 0.085}]
set wx1 [expr {$wx2 - $ww}]
set wy1 [expr {$btop + 0.225 + 1.0 + 1.26}]
set fright [comb fol nlvt [expr {$wx1 + 1.2}] [expr {$wy1 + 0.225 + [reach 1]}] 9.0 0.2 {out n1 out n1 out} g {n1} {out}]
set well [list $wx1 $wy1 [expr {$fright + 1.2}] [expr {[strip_get fol grail] + 0.225}]]
lassign [pocket {*}$well] dnw dnring
lassign $dnw x1 y1 x2 y2
if {abs([lindex $dnring 3] - 0.225 - $mrail) > 0.001} { error "pocket ring misses the mirror rail" }

# ==========================================================================
#  Input: R2 and C6
# ==========================================================================
# R2 as two straight 9 um units in series, left of the pocket, and C6
# beside them; G runs on a riser between C6 and the pocket.
set rlength 9.0
set yr [expr {([lindex $dnw 1] + [lindex $dnw 3]) / 2.0}]
set xg [expr {[lindex $dnw 0] - 0.4 - 1.0}]
set c6x [expr {$xg - 1.5 - 1.0 - 8.5}]
set c6y [expr {$yr - 4.25}]
mim $c6x $c6y 8.5
set xr2 [expr {$c6x - 0.3 - 1.5 - 0.705 - 1.89}]
resistor $xr2 $yr $rlength 1.41
resistor [expr {$xr2 + 1.89}] $yr $rlength 1.41
hwire m1 [head_y $yr $rlength 1] [expr {$xr2 - 0.655}] [expr {$xr2 + 1.89 + 0.655}] 1.0
set yin [head_y $yr $rlength -1]
set yg  [expr {$yin + 0.5}]
via1 [expr {$xr2 + 1.89}] $yg
line g $yg [expr {$xr2 + 1.89 - 0.16}] [expr {$xg + 0.19}] 0.32
via2 $xg $yg
set ygc [expr {$c6y + 4.25}]
hwire m4 $ygc $xg [expr {$c6x + 1.0}] 1.0
via3 $xg $ygc
riser $xg {fol,g,g} [list $yg $ygc]

# C6 bottom plate down to the bottom row's top rail
set xl6 [expr {$c6x + 8.5 + 0.65}]
via2 $xl6 [expr {$c6y + 0.5}]
via1 $xl6 [expr {$c6y + 0.5}]
vwire m1 $xl6 [expr {$c6y + 0.5}] $btop 0.32

# ==========================================================================
#  Channel
# ==========================================================================
set xn1    [expr {$xb + 1.0}]
set xout   [expr {$xb + 2.0}]
set xsense [expr {$xb + 3.0}]
set xpb    [expr {$xb + 4.0}]
set xvdd   [expr {$xb + 5.2}]

# OUT from the pocket's right bar, the well being M1's body
set ywell [expr {[lindex $well 1] + 2.0}]
via1 [expr {[lindex $well 2] - 0.225}] $ywell
line out $ywell [expr {[lindex $well 2] - 0.385}] [expr {$xout + 0.19}] 0.32
via2 $xout $ywell

# ==========================================================================
#  C1, R1 and C7
# ==========================================================================
set cy  1.5
set c1x [expr {$xvdd + 1.5}]
mim $c1x $cy 29.0
set ysense [expr {$cy + 14.5}]
hwire m4 $ysense $xsense [expr {$c1x + 1.0}] 1.0
via3 $xsense $ysense

# R1 beside C1's lip, NC at its upper head, VSS at the lower
set xr1 [expr {$c1x + 29.0 + 1.0 + 1.0 + 2.865}]
set yr1 6.0
resistor $xr1 $yr1 2.4 5.73
set ync [head_y $yr1 2.4 1]
set xl1 [expr {$c1x + 29.0 + 0.65}]
via2 $xl1 $ync
via1 $xl1 $ync
hwire m1 $ync [expr {$xl1 - 0.16}] $xr1 0.6
vwire m1 $xr1 [head_y $yr1 2.4 -1] 0.0 0.6

# C7 from PB to VDD, beside R1
set c7x [expr {$xr1 + 2.865 + 1.5}]
mim $c7x $cy 32.0
set ypb [expr {$cy + 3.0}]
set xl7 [expr {$c7x + 32.0 + 0.65}]
via2 $xl7 $ypb
line pb $ypb [expr {$xpb - 0.19}] [expr {$xl7 + 0.19}] 0.32
via2 $xpb $ypb
via1 $xvdd $arail
via2 $xvdd $arail
via3 $xvdd $arail
hwire m1 $arail [expr {$xb - 0.3}] [expr {$xvdd + 0.16}] 0.32
hwire m4 $arail [expr {$xvdd - 0.25}] [expr {$c7x + 1.0}] 1.0

riser $xn1    {fol,s,n1 amp,s,n1 ma,s,n1 mb,s,n1}
riser $xout   {bias,s,out sink,s,out amp,g,out} [list $ywell]
riser $xsense {bias,s,sense amp,s,sense} [list $ysense]
riser $xpb    {bias,s,pb ma,g,pb ma,s,pb mb,g,pb} [list $ypb]

# ==========================================================================
#  Taps and ports
# ==========================================================================
set cright [expr {$c7x + 32.0 + 1.0 + 0.6}]
tapbar p 0.0 [expr {$brail - 0.225}] $cright [expr {$brail + 0.225}]
tapbar p 0.0 [expr {$btop - 0.225}] $xb [expr {$btop + 0.225}]
tapbar p 0.0 [expr {$brail - 0.225}] 0.45 [expr {$btop + 0.225}]
tapbar p [expr {$xb - 0.45}] [expr {$brail - 0.225}] $xb [expr {$btop + 0.225}]

pin vss   m1 0.225 [expr {$brail + 1.0}]
pin vdd   m1 [expr {$xs + 0.225}] [expr {$mrail + 3.0}]
pin in    m1 $xr2 $yin
pin nbf   m2 [on_bus bias,g,nbf] [busy bias,g,nbf]
pin gate  m2 [on_bus sink,g,gate] [busy sink,g,gate]
pin out   m3 $xout [on_riser $xout]
pin sense m3 $xsense [on_riser $xsense]

# probe labels, text only
foreach {net x} [list n1 $xn1 pb $xpb g $xg] {
    probe $net $x
}

buses
shorts
finish
