* blk_bias_row: tail mirror ratio and power-down leakage of bias
* ==========================================================================
*  blk_bias_row.sp  --  tail mirror of bias into copies of a unit tail
* ==========================================================================

* supplies
vdd     vdd  0 {vdd}

* controls
vpdon   pdon  0 0
vpdoff  pdoff 0 {vdd}

* reference current
* IREF is sourced into the cell, at the 4 MHz setting (92 uA) and the
* 1 MHz one (20 uA); the third copy sits in power-down at 92 uA.
ihigh   vdd iref_high 92u
ilow    vdd iref_low  20u
ipd     vdd iref_pd   92u

* devices under test
xhigh   iref_high nb_high nbf_high pdon  vdd 0 bias
xlow    iref_low  nb_low  nbf_low  pdon  vdd 0 bias
xpd     iref_pd   nb_pd   nbf_pd   pdoff vdd 0 bias

* unit tails
* One unit's tail (W = 40 um, L = 1 um) on each NB, its drain held near
* the pair's common source by a source that counts its current.
vthigh  th 0 0.5
vtlow   tl 0 0.5
vtpd    tp 0 0.5
xthigh  th nb_high 0 0 sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4 ad=4.35 as=5.8 pd=30.87 ps=41.16
xtlow   tl nb_low  0 0 sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4 ad=4.35 as=5.8 pd=30.87 ps=41.16
xtpd    tp nb_pd   0 0 sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4 ad=4.35 as=5.8 pd=30.87 ps=41.16

.control
set num_threads=1

* Power-down current is read from a transient, as the gating inverter
* settles from its own start.
tran 10n 2u 0 10n
meas tran tail_high avg i(vthigh) from=1.5u to=2u
meas tran tail_low  avg i(vtlow)  from=1.5u to=2u
meas tran tail_pd   avg i(vtpd)   from=1.5u to=2u
meas tran nb_high_v find v(nb_high) at=2u
meas tran nbf_v     find v(nbf_high) at=2u
meas tran nb_pd_v   find v(nb_pd) at=2u

* figures
let mirror_err_high_pct = (-tail_high / 92e-6 - 1) * 100
let mirror_err_low_pct  = (-tail_low / 20e-6 - 1) * 100
let tail_pd_na = -tail_pd * 1e9
print mirror_err_high_pct
print mirror_err_low_pct
print tail_pd_na
print nb_high_v
print nbf_v
print nb_pd_v
.endc
.end
