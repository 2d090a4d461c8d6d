# ==========================================================================
#  vm_replica.tcl  --  Magic layout of the VM replica inverter
# ==========================================================================
# Units are um. met1 runs vertically, met2 carries the buses, met3 the
# riser of VM and met4 the MIM's top plate.

set outdir [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
set top    vm_replica

drc off
snap internal
load $top

source [file join [file dirname [info script]] draw.tcl]

# ==========================================================================
#  Devices
# ==========================================================================
# Mp and Mn keep the finger geometry of the amplifiers' inverters in
# gm_lin (12 um plvt fingers at L = 0.6, 1 um nfet fingers at L = 1), so
# VM follows their switching point. A dummy ends each strip.

# Mn, 4 fingers of 1 um
set mn_tokens {vss 1/vss vss}
foreach i {0 1} { lappend mn_tokens 1/vm vm 1/vm vss }
lappend mn_tokens 1/vss vss
set nx0 0.0
set ny0 0.0
set nright [strip mn n [expr {$nx0 + 1.2}] [expr {$ny0 + [reach 1]}] 1.0 $mn_tokens {vm} {vm} {vss}]
set ntop [strip_get mn grail]

# Mp, 32 fingers of 12 um
set mp_tokens {vddi 0.6/vddi vddi}
for {set i 0} {$i < 16} {incr i} { lappend mp_tokens 0.6/vm vm 0.6/vm vddi }
lappend mp_tokens 0.6/vddi vddi
set px0 0.0
set py0 [expr {$ntop + 2.0}]
set pright [strip mp plvt [expr {$px0 + 1.2}] [expr {$py0 + [reach 1]}] 12.0 $mp_tokens {vm} {vm} {vddi}]
set pright [expr {$pright + 1.2}]
set ptop [strip_get mp grail]

# ==========================================================================
#  Taps and wells
# ==========================================================================
# The VM riser stands right of both strips, clear of the MIM above them,
# and the p-tap ring of Mn spans the cell's width to reach it.
set xv     [expr {$pright + 0.75}]
set cright [expr {$xv + 1.0}]
ring p $nx0 [expr {$ny0 - 0.225}] $cright [expr {$ntop + 0.225}]
ring n $px0 [expr {$py0 - 0.225}] $pright [expr {$ptop + 0.225}]
r nwell [expr {$px0 - 0.2}] [expr {$py0 - 0.425}] [expr {$pright + 0.2}] [expr {$ptop + 0.425}]

# ==========================================================================
#  MIM capacitor
# ==========================================================================
# The MIM lies over both strips, its VSS bottom plate shielding them, so
# the cell is no taller than the capacitor. The plate reaches the p-tap
# ring through vias in its lip, where no via2 lies under the dielectric.
set cx [expr {$px0 + 0.5}]
set cy $ny0
mim $cx $cy 30.0
set xl [expr {$cx + 30.6}]
foreach y [list $ny0 $ntop] {
    via1 $xl $y
    via2 $xl $y
}

# ==========================================================================
#  VM
# ==========================================================================
# One riser joins the four VM buses, and the top plate reaches it on
# met4 over the lip. The via stays 1.34 um clear of the MIM, the kit's
# spacing to other met3.
set yv [expr {($py0 + $ptop) / 2.0}]
riser $xv {mn,s,vm mn,g,vm mp,s,vm mp,g,vm} [list $yv]
via3 $xv $yv
hwire m4 $yv [expr {$cx + 29.0}] [expr {$xv + 0.25}] 1.0

# ==========================================================================
#  Ports
# ==========================================================================
pin vss  m1 [expr {$nx0 + 0.225}] [expr {$ny0 + 0.6}]
pin vddi m1 [expr {$px0 + 0.225}] [expr {$py0 + 5.0}]
pin vm   m3 $xv [on_riser $xv]

buses
shorts
finish
