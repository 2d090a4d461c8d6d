* model_blocks: block runs that give the filter model its parameters
* ==========================================================================
*  model_blocks.sp  --  DC sweeps and AC runs of the filter's blocks
* ==========================================================================
* Run through benches/model.py, which sets iref_high for the 4 MHz cutoff.
* Each gm_lin runs three times on one X level: whole, with its aux input at
* VM (the main units alone move) and with its main input at VM (the
* cancelling unit alone moves).
.options reltol=1e-4

.include ../spice/hpf.spice

* supplies
vdd     vdd  0 {vdd}
vddr    vddr 0 {vdd}

* reference currents, 4 MHz setting, from bench pfet mirrors
iset    pg 0 {iref_high}
xpd     pg    pg vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpo     iref  pg vdd  vdd  sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpol    irefl pg vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32

* bias, awake
* VM serves every reference gate, as in the filter. The held inputs take
* a replica of their own, and a third gives the level of X.
vpd     pd   0 0
vhold   hold 0 0
xbias   iref nb nbf pd vdd 0 bias
xreg    vmr vddi pd vdd 0 vddi_reg
xvmr    vmr vddi 0 vm_replica
xvm     vm  vddi 0 vm_replica
xvma    vma vddi 0 vm_replica
xvmh    vmh vddi 0 vm_replica
xvmx    vmx vddi 0 vm_replica
xcas    ncas vm nb vdd 0 pcas cas_bias

* X level and its sweep
* A DC sweep fails to converge here at most points, so X is ramped over
* +-0.32 V in 2 us, up and then down. Currents that follow the ramp's sign,
* the charging of the units' common source among them, cancel in the mean
* of the two directions and are half their difference.
* The buffers, the output path and the hold switch take the same level on
* separate sources, so each group's input current can be read.
vlevel  level 0   dc 1
vsweep  xs    level dc 0 ac 1 pwl(0 0 2u -0.32 3u -0.32 5u 0.32 6u 0.32 8u -0.32)
vxb     xb    xs  dc 0
vxo     xo    xs  dc 0
vyh     yh    level dc 0 ac 0
vout    olev  level dc 0 ac 0

* gm_lin_n, whole, main and cancelling
xbwn    xb  bwn bwn nbf vdd 0 buf
xgwn    bwn bwn vm  own nb vdd vddi 0 ncas pcas gm_lin_n
vswn    own olev dc 0
xbmn    xb  bmn bmn nbf vdd 0 buf
xgmn    bmn vma vm  omn nb vdd vddi 0 ncas pcas gm_lin_n
vsmn    omn olev dc 0
xbcn    xb  bcn bcn nbf vdd 0 buf
xgcn    vma bcn vm  ocn nb vdd vddi 0 ncas pcas gm_lin_n
vscn    ocn olev dc 0

* gm_lin_p, whole, main and cancelling
xbwp    xb  bwp bwp nbf vdd 0 buf
xgwp    bwp bwp vm  owp nb vdd vddi 0 ncas pcas gm_lin_p
vswp    owp olev dc 0
xbmp    xb  bmp bmp nbf vdd 0 buf
xgmp    bmp vma vm  omp nb vdd vddi 0 ncas pcas gm_lin_p
vsmp    omp olev dc 0
xbcp    xb  bcp bcp nbf vdd 0 buf
xgcp    vma bcp vm  ocp nb vdd vddi 0 ncas pcas gm_lin_p
vscp    ocp olev dc 0

* output path into the next section, and the hold switch
xohold  xo  sfin vm hold vdd 0 out_hold
xout    sfin out nbf vdd 0 osense osense out_sf
vpdl    pdl   0 0
vholdl  holdl 0 0
xload   out outl irefl pdl holdl vdd 0 hpf
cl      outl 0 0.5p
xhold   xo  yh vmh hold vdd 0 hold_sw

* passives on the filter's sizes
vc1     c1a 0 dc 0 ac 1
xc1     c1a 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
vc2     c2a 0 dc 0 ac 1
xc2     c2a 0 sky130_fd_pr__cap_mim_m3_1 W=65 L=65 MF=1
vr1     r1a 0 dc 0 ac 1
xr1     r1a 0 sky130_fd_pr__res_generic_po W=5 L=15.6
vrl     rla 0 dc 0 ac 1
xrlead  rla 0 0 sky130_fd_pr__res_high_po W=5.73 L=40

.control
set num_threads=1

* level of X
op
let level_v = v(vmx)
alter vlevel dc = level_v
print level_v

* ramps of X, recorded from the foot of the first
tran 5n 8u 3u 5n
let sweep = v(xs) - v(level)
linearize sweep v(vm) v(bwn) v(xgwn.tap1) v(xgwn.tapc) i(vswn) v(bmn) v(xgmn.tap1) v(xgmn.tapc) i(vsmn) v(bcn) v(xgcn.tap1) v(xgcn.tapc) i(vscn) v(bwp) v(xgwp.tap1) v(xgwp.tapc) i(vswp) v(bmp) v(xgmp.tap1) v(xgmp.tapc) i(vsmp) v(bcp) v(xgcp.tap1) v(xgcp.tapc) i(vscp) v(out)
wrdata model_dc_n.txt sweep v(vm) v(bwn) v(xgwn.tap1) v(xgwn.tapc) i(vswn) v(bmn) v(xgmn.tap1) v(xgmn.tapc) i(vsmn) v(bcn) v(xgcn.tap1) v(xgcn.tapc) i(vscn)
wrdata model_dc_p.txt sweep v(vm) v(bwp) v(xgwp.tap1) v(xgwp.tapc) i(vswp) v(bmp) v(xgmp.tap1) v(xgmp.tapc) i(vsmp) v(bcp) v(xgcp.tap1) v(xgcp.tapc) i(vscp)
wrdata model_dc_out.txt sweep v(out)
destroy all

* AC from X, between the tones
ac lin 1 10.5e6 10.5e6
let buf_n = v(bwn) / v(xs)
let tap1_n = v(xgwn.tap1) / v(bwn)
let tapc_n = v(xgwn.tapc) / v(bwn)
let buf_p = v(bwp) / v(xs)
let tap1_p = v(xgwp.tap1) / v(bwp)
let tapc_p = v(xgwp.tapc) / v(bwp)
let sf = v(out) / v(xs)
let unit_main_n = i(vsmn) / v(xgmn.tap1)
let unit_canc_n = i(vscn) / v(xgcn.tapc)
let unit_main_p = i(vsmp) / v(xgmp.tap1)
let unit_canc_p = i(vscp) / v(xgcp.tapc)
let gm_n = i(vswn) / v(xs)
let gm_p = i(vswp) / v(xs)
let yb = -i(vxb) / 6
let yo = -i(vxo)
let buf_n_re = real(buf_n)
let buf_n_im = imag(buf_n)
let tap1_n_re = real(tap1_n)
let tap1_n_im = imag(tap1_n)
let tapc_n_re = real(tapc_n)
let tapc_n_im = imag(tapc_n)
let buf_p_re = real(buf_p)
let buf_p_im = imag(buf_p)
let tap1_p_re = real(tap1_p)
let tap1_p_im = imag(tap1_p)
let tapc_p_re = real(tapc_p)
let tapc_p_im = imag(tapc_p)
let sf_re = real(sf)
let sf_im = imag(sf)
let gm_n_re = real(gm_n)
let gm_n_im = imag(gm_n)
let gm_p_re = real(gm_p)
let gm_p_im = imag(gm_p)
let unit_main_n_re = real(unit_main_n)
let unit_main_n_im = imag(unit_main_n)
let unit_canc_n_re = real(unit_canc_n)
let unit_canc_n_im = imag(unit_canc_n)
let unit_main_p_re = real(unit_main_p)
let unit_main_p_im = imag(unit_main_p)
let unit_canc_p_re = real(unit_canc_p)
let unit_canc_p_im = imag(unit_canc_p)
let cin_buf = imag(yb) / (2 * pi * 10.5e6)
let cin_out = imag(yo) / (2 * pi * 10.5e6)
print buf_n_re buf_n_im tap1_n_re tap1_n_im tapc_n_re tapc_n_im
print buf_p_re buf_p_im tap1_p_re tap1_p_im tapc_p_re tapc_p_im
print sf_re sf_im gm_n_re gm_n_im gm_p_re gm_p_im
print unit_main_n_re unit_main_n_im unit_canc_n_re unit_canc_n_im
print unit_main_p_re unit_main_p_im unit_canc_p_re unit_canc_p_im
print cin_buf cin_out
destroy all

* output admittance of each gm_lin, and the hold switch on Y
alter vsweep ac = 0
alter vout ac = 1
alter vyh ac = 1
ac lin 1 10.5e6 10.5e6
let cin_hold_y = imag(-i(vyh)) / (2 * pi * 10.5e6)
print cin_hold_y
let go_n = -real(i(vswn))
let go_p = -real(i(vswp))
let co_n = -imag(i(vswn)) / (2 * pi * 10.5e6)
let co_p = -imag(i(vswp)) / (2 * pi * 10.5e6)
print go_n go_p co_n co_p
destroy all

* passives at 1 MHz
alter vout ac = 0
alter vyh ac = 0
ac lin 1 1e6 1e6
let c1 = mag(i(vc1)) / (2 * pi * 1e6)
let c2 = mag(i(vc2)) / (2 * pi * 1e6)
let r1 = 1 / real(-i(vr1))
let rlead = 1 / real(-i(vrl))
print c1 c2 r1 rlead
.endc
.end
