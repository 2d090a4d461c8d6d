* ratio: gain ratio of the two amplifiers at the pair gates
* ==========================================================================
*  ratio.sp  --  tap gain ratio inside one gm_lin
* ==========================================================================
.param iref=75u


* supplies
vdd     vdd  0 {vdd}
vddr    vddr 0 {vdd}

* reference current, near the 4 MHz setting
iset    pg 0 {iref}
xpd     pg   pg vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpo     iref pg vdd  vdd  sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32

* bias and signal ground, awake
vpd     pd 0 0
xbias   iref nb nbf pd vdd 0 bias
xreg    vmr vddi pd vdd 0 vddi_reg
xvmr    vmr vddi 0 vm_replica
xvm     vm vddi 0 vm_replica
xcas    ncas vm nb vdd 0 pcas cas_bias

* drive
* The tone rides on VM behind 50 ohm and reaches gm_lin through its
* buffer, as from X.
vin     inp0 vm dc 0 ac 1
rin     inp0 inp 50
xbuf    inp bo bo nbf vdd 0 buf

* transconductor, output held at signal ground
vout    out vm dc 0
xgm     bo bo vm out nb vdd vddi 0 ncas pcas gm_lin_n

.control
set num_threads=1
ac dec 20 1e5 1e8
let ratio = v(xgm.tapc) / v(xgm.tap1)
let ratio_mag = mag(ratio)
let ratio_phase = 180 / pi * ph(ratio)
meas ac r1 find ratio_mag at=1e6
meas ac phase_11 find ratio_phase at=11e6
let ratio_err_pct = (r1 / 1.25992105 - 1) * 100
let phase_diff_deg = phase_11
print ratio_err_pct
print phase_diff_deg
.endc
.end
