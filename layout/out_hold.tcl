# ==========================================================================
#  out_hold.tcl  --  Magic layout of out_hold
# ==========================================================================
# LAYOUT_OUT picks the folder of the GDS. Units are um. met1 runs
# vertically inside a strip, met2 carries the buses, met3 the risers and
# met4 the MIM top plate.

set outdir [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
set top    out_hold

drc off
snap internal
load $top

source [file join [file dirname [info script]] draw.tcl]

# --------------------------------------------------------------------------
#  Poly resistor unit
# --------------------------------------------------------------------------
# res_high_po 0.69 um wide, body of the given length centred on xc yc,
# heads with their met1 above and below
proc resistor {xc yc length} {
    set body [expr {$length / 2.0 - 0.08}]
    foreach s {1 -1} {
        set near [expr {$yc + $s * $body}]
        set far  [expr {$yc + $s * ($body + 2.16)}]
        r xpc   [expr {$xc - 0.345}] $near [expr {$xc + 0.345}] $far
        r viali [expr {$xc - 0.265}] [expr {$near + $s * 0.085}] [expr {$xc + 0.265}] [expr {$far - $s * 0.09}]
        r m1    [expr {$xc - 0.295}] [expr {$near + $s * 0.025}] [expr {$xc + 0.295}] [expr {$far - $s * 0.03}]
    }
    r xhrpoly [expr {$xc - 0.345}] [expr {$yc - $body}] [expr {$xc + 0.345}] [expr {$yc + $body}]
}


# ==========================================================================
#  Gates and inverter
# ==========================================================================
# Three columns, nfets below and pfets above: the inverter, the series
# gate from X to SFIN and the shunt gate from SFIN to VMF.
set nrail 0.0
set x0    1.2
set nright [comb ni n $x0 [expr {$nrail + [reach 1]}] 1.0 0.15 {vss holdb} hold {holdb} {vss}]
set x1    [expr {$nright + 3.0}]
set sright [comb sn nlvt $x1 [expr {$nrail + [reach 2]}] 4.0 0.15 {x sfin} holdb {x sfin} {}]
set x2    [expr {$x1 + 7.0}]
set hright [comb hn nlvt $x2 [expr {$nrail + [reach 2]}] 1.0 0.15 {sfin vmf} hold {sfin vmf} {}]
set ntop  [strip_get sn grail]

set prail [expr {$ntop + 1.5}]
strip pi p    $x0 [expr {$prail + [reach 1]}] 2.0 {vdd 0.35/hold holdb} {hold} {holdb} {vdd}
set pright [strip sp plvt $x1 [expr {$prail + [reach 2]}] 6.0 {x 0.35/hold sfin 0.35/hold x} {hold} {x sfin} {}]
set qright [strip hp plvt $x2 [expr {$prail + [reach 2]}] 3.0 {sfin 0.35/holdb vmf 0.35/holdb sfin} {holdb} {sfin vmf} {}]
set ptop  [strip_get sp grail]
set hright [expr {max($hright, $qright)}]
set sright [expr {max($sright, $pright)}]

# X and SFIN rise 3 um apart: every fF between them is feedthrough in hold
set xholdb [expr {$nright + 1.0}]
set xhold  [expr {$nright + 2.0}]
set xx     [expr {$sright + 1.0}]
set xsfin  [expr {$sright + 4.0}]
set xvmf   [expr {$hright + 1.0}]
riser $xholdb {ni,s,holdb pi,s,holdb sn,g,holdb hp,g,holdb}
riser $xhold  {ni,g,hold pi,g,hold hn,g,hold sp,g,hold}
riser $xx     {sn,s,x sp,s,x}
riser $xsfin  {sn,s,sfin hn,s,sfin sp,s,sfin hp,s,sfin}
set dright [expr {$xvmf + 1.0}]

# ==========================================================================
#  VM low-pass: Rf and Cf
# ==========================================================================
# Rf is eight straight 25 um units in series, so its length extracts as
# drawn; VMF comes out at the unit next to the gates.
set RPITCH 1.17
set rlength 25.0
set rx0   [expr {$dright + 1.5}]
set yc    16.4
set head  [expr {$rlength / 2.0 - 0.08 + 1.08}]
set units 8
for {set k 0} {$k < $units} {incr k} {
    set xc [expr {$rx0 + 1.5 + $k * $RPITCH}]
    resistor $xc $yc $rlength
    if {$k < $units - 1} {
        set s [expr {$k % 2 ? -1 : 1}]
        hwire m1 [expr {$yc + $s * $head}] [expr {$xc - 0.295}] [expr {$xc + $RPITCH + 0.295}] 1.0
    }
}
set xfirst [expr {$rx0 + 1.5}]
set xlast  [expr {$rx0 + 1.5 + ($units - 1) * $RPITCH}]
set ylow   [expr {$yc - $head}]

# VMF from the first unit's lower head to the gates' riser
via1 $xfirst $ylow
line vmf $ylow [expr {$xvmf - 0.16}] [expr {$xfirst + 0.16}] 0.32
via2 $xvmf $ylow

# Cf, top plate VMF, bottom plate on the ring's right bar
set cx [expr {$xlast + 2.5}]
set cy 1.5
set csize 30.0
mim $cx $cy $csize
set xright [expr {$cx + $csize + 0.875}]
set ytop   [expr {$cy + $csize + 1.0}]
for {set y [expr {$cy + 3.0}]} {$y < $cy + $csize - 2.0} {set y [expr {$y + 4.0}]} {
    via1 [expr {$xright - 0.225}] $y
    via2 [expr {$xright - 0.225}] $y
}
set ycap [expr {$cy + $csize / 2.0}]
hwire m4 $ycap $xvmf [expr {$cx + 1.0}] 1.0
via3 $xvmf $ycap
riser $xvmf {hn,s,vmf hp,s,vmf} [list $ylow $ycap]

# ==========================================================================
#  Taps and wells
# ==========================================================================
tapbar p 0.0 [expr {$nrail - 0.225}] $xright [expr {$nrail + 0.225}]
tapbar p 0.0 [expr {$ntop - 0.225}] $dright [expr {$ntop + 0.225}]
tapbar p 0.0 [expr {$nrail - 0.225}] 0.45 [expr {$ntop + 0.225}]
tapbar p $rx0 [expr {$nrail - 0.225}] [expr {$rx0 + 0.45}] $ytop
tapbar p [expr {$xright - 0.45}] [expr {$nrail - 0.225}] $xright $ytop
tapbar p $rx0 [expr {$ytop - 0.45}] $xright $ytop
ring n 0.0 [expr {$prail - 0.225}] $dright [expr {$ptop + 0.225}]
r nwell -0.2 [expr {$prail - 0.425}] [expr {$dright + 0.2}] [expr {$ptop + 0.425}]

# ==========================================================================
#  Ports
# ==========================================================================
pin vss  m1 0.225 [expr {$nrail + 3.0}]
pin vdd  m1 0.225 [expr {$prail + 3.0}]
pin x    m3 $xx [on_riser $xx]
pin sfin m3 $xsfin [on_riser $xsfin]
pin hold m3 $xhold [on_riser $xhold]
pin vm   m1 $xlast [expr {$yc + ($units % 2 ? 1 : -1) * $head}]

# probe labels, text only
foreach {net x} [list holdb $xholdb vmf $xvmf] {
    probe $net $x
}

buses
shorts
finish
