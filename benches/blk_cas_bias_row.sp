* blk_cas_bias_row: cascode margin NCAS - VM of cas_bias
* ==========================================================================
*  blk_cas_bias_row.sp  --  cascode gate biases on a bench tail mirror
* ==========================================================================

* supplies
* VM sits at the level that the regulator gives at this corner.
vdd     vdd  0 {vdd}
vvm     vm   0 {vm}

* tail mirror
* NB from a diode with bias's geometry (W = 40 um, L = 1 um), at both
* settings' IREF.
ihigh   vdd nb_high 92u
ilow    vdd nb_low  20u
xdhigh  nb_high nb_high 0 0 sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4 ad=4.35 as=5.8 pd=30.87 ps=41.16
xdlow   nb_low  nb_low  0 0 sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4 ad=4.35 as=5.8 pd=30.87 ps=41.16

* devices under test
* NCAS and PCAS drive only the units' cascode gates, so they are unloaded.
xhigh   ncas_high vm nb_high vdd 0 pcas_high cas_bias
xlow    ncas_low  vm nb_low  vdd 0 pcas_low  cas_bias

.control
set num_threads=1
op

* figures
let ncas_margin_high_v = v(ncas_high) - v(vm)
let ncas_margin_low_v  = v(ncas_low) - v(vm)
let pcas_drop_high_v   = v(vdd) - v(pcas_high)
let pcas_drop_low_v    = v(vdd) - v(pcas_low)
print ncas_margin_high_v
print ncas_margin_low_v
print pcas_drop_high_v
print pcas_drop_low_v
.endc
.end
