# ==========================================================================
#  cas_bias.tcl  --  Magic layout of the cascode gate biases
# ==========================================================================
# Units are um. met1 runs vertically inside a strip, met2 carries the
# buses and met3 the risers. The nfets stand in the lower row and the
# pfets on an n-well at VDD above them.

set outdir [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
set top    cas_bias

drc off
snap internal
load $top

source [file join [file dirname [info script]] draw.tcl]

# unused bus slots of a strip
proc drop {name} {
    global bus
    array unset bus $name,s,-
}

# ==========================================================================
#  nfets
# ==========================================================================
# The three NB copies (Mn1 W = 10, Ms and Mpbn W = 20) as doublets of 5 um
# fingers on shared VSS contacts, placed Ms Mpbn Mn1 Mpbn Ms, so all three
# share the strip's centre. A dummy ends each side.
set ny0 [reach 3]
set mn_tokens {vss 1/vss vss}
foreach drain {a pcas pg pcas a} { lappend mn_tokens 1/nb $drain 1/nb vss }
lappend mn_tokens 1/vss vss
set mn_right [strip mn n 1.2 $ny0 5.0 $mn_tokens {nb} {a pcas pg} {vss}]
set rail_n [strip_get mn grail]

# Mcr and the follower Mf beside them, on the same bus slots
set cr_x0 [expr {$mn_right + 1.5}]
set cr_right [strip cr n $cr_x0 $ny0 5.0 {a 0.5/ncas ncas} {ncas} {a ncas -} {}]
drop cr
set mf_x0 [expr {$cr_right + 1.5}]
set mf_right [strip mf nlvt $mf_x0 $ny0 5.0 {vdd 0.5/vm a 0.5/vm vdd 0.5/vm a 0.5/vm vdd} {vm} {a vdd -} {}]
drop mf
set cright [expr {$mf_right + 1.2}]

# ==========================================================================
#  pfets
# ==========================================================================
# Mp1 and Mp2 interleaved finger by finger, A B B A A B B A, on shared VDD
# contacts, so the mirror's two sides share one centroid; a dummy stands
# apart at each end. Mpb beside them.
set pyb [expr {$rail_n + 1.2}]
set py0 [expr {$pyb + [reach 2]}]
set mp_tokens {vdd 0.5/vdd vdd | pg}
foreach drain {ncas pg ncas pg} { lappend mp_tokens 0.5/pg vdd 0.5/pg $drain }
lappend mp_tokens | vdd 0.5/vdd vdd
set mp_right [strip mp plvt 1.2 $py0 10.0 $mp_tokens {pg} {pg ncas} {vdd}]
set ptop [strip_get mp grail]
set pb_x0 [expr {$mp_right + 1.5}]
strip pb plvt $pb_x0 $py0 8.0 {vdd 1/pcas pcas 1/pcas vdd 1/pcas pcas 1/pcas vdd} {pcas} {pcas -} {vdd}
drop pb

# ==========================================================================
#  Taps and wells
# ==========================================================================
ring p 0.0 -0.225 $cright [expr {$rail_n + 0.225}]
ring n 0.0 [expr {$pyb - 0.225}] $cright [expr {$ptop + 0.225}]
r nwell -0.2 [expr {$pyb - 0.425}] [expr {$cright + 0.2}] [expr {$ptop + 0.425}]

# ==========================================================================
#  Risers
# ==========================================================================
set pg_x 5.0
riser $pg_x {mn,s,pg mp,s,pg mp,g,pg}
set pcas_x [expr {$pb_x0 + 2.7}]
riser $pcas_x {mn,s,pcas pb,s,pcas pb,g,pcas}
set ncas_x [expr {$cr_x0 + 0.6}]
riser $ncas_x {cr,s,ncas cr,g,ncas mp,s,ncas}
riser [expr {($cr_right + $mf_x0) / 2.0}] {mn,s,a cr,s,a mf,s,a}

# Mf's drain up to the n-well ring
set vdd_x [expr {$mf_x0 + 1.725}]
riser $vdd_x {mf,s,vdd} [list $pyb]
via2 $vdd_x $pyb
via1 $vdd_x $pyb

# ==========================================================================
#  Ports
# ==========================================================================
pin vss  m1 0.225 3.0
pin vdd  m1 0.225 [expr {$py0 + 3.0}]
pin ncas m3 $ncas_x [on_riser $ncas_x]
pin pcas m3 $pcas_x [on_riser $pcas_x]
pin nb   m2 [on_bus mn,g,nb] [busy mn,g,nb]
pin vm   m2 [on_bus mf,g,vm] [busy mf,g,vm]

buses
shorts
finish
