* gm_lin: one linearized transconductor at the full swing of X
* ==========================================================================
*  gm_lin.sp  --  output-current IM3 and output conductance of gm_lin_n
* ==========================================================================
* Run through benches/tuned.py, which sets iref_high for the 4 MHz cutoff
* of the whole section.
.options reltol=1e-4

* supplies
vdd     vdd  0 {vdd}
vddr    vddr 0 {vdd}

* reference current, 4 MHz setting, from a bench pfet mirror
iset    pg 0 {iref_high}
xpd     pg   pg vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpo     iref pg vdd  vdd  sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32

* bias, awake
* The reference input has a replica of its own, loaded by this gm_lin
* alone. A third replica gives the level of X, which the sources copy.
vpd     pd 0 0
xbias   iref nb nbf pd vdd 0 bias
xreg    vmr vddi pd vdd 0 vddi_reg
xvmr    vmr vddi 0 vm_replica
xvm     vm  vddi 0 vm_replica
xvmx    vmx vddi 0 vm_replica
xcas    ncas vm nb vdd 0 pcas cas_bias

* input: two 100 mV tones on the level of X behind 50 ohm, through a buffer
vlevel  level 0 dc 1
vtone1  t1 level dc 0 ac 1 sin(0 0.1 10e6)
vtone2  t2 t1    dc 0 sin(0 0.1 11e6)
rsrc    t2 in 50
xbuf    in bin bin nbf vdd 0 buf

* output: the same tones on the level of X, as Gc's output sees them
vout1   o1 level dc 0 ac 0 sin(0 0.1 10e6)
vout2   o2 o1    dc 0 sin(0 0.1 11e6)
vsense  out o2   dc 0

* device under test
xgm     bin bin vm out nb vdd vddi 0 ncas pcas gm_lin_n

.control
set num_threads=1

* level of X
op
let level_v = v(vmx)
alter vlevel dc = level_v
print level_v

* transconductance and output conductance at 1 MHz
ac lin 1 1e6 1e6
let gm_lin_gm_us = mag(i(vsense)) / mag(v(t1) - v(level)) * 1e6
print gm_lin_gm_us
set gm_us = "$&gm_lin_gm_us"
alter vtone1 ac = 0
alter vout1 ac = 1
ac lin 1 1e6 1e6
let go_us = mag(i(vsense)) * 1e6
let go_share_pct = 100 * go_us / $gm_us
print go_share_pct

* two tones at input and output, 2 us to settle and a 2 us window
tran 0.5n 4u 0 0.5n
linearize i(vsense) v(vm)
wrdata gm_lin_i.txt i(vsense)
wrdata gm_lin_vm.txt v(vm)
.endc
.end
