* ==========================================================================
*  hpf.spice  --  second-order Chebyshev gm-C high-pass section
* ==========================================================================
* H(s) = s^2 C1 C2 / (s^2 C1 C2 + s C2 Gc + Ga Gb), with X and Y separate.
* C2 is 0.89 C1, under 1/Q^2 = 1.093, because the units' output
* conductance and the capacitance on X lower Q. The lead resistor below
* takes out the amplifiers' excess phase, which grows with frequency, so
* both settings peak alike.

.subckt hpf in out iref pd hold vdd vss

* bias and signal ground
* The regulator senses a replica of its own, so the signal that the pair
* gates and the hold switches put on VM does not reach VDDI.
xbias   iref nb nbf pd vdd vss bias
xreg    vmr vddi pd vdd vss vddi_reg
xvmr    vmr vddi vss vm_replica
xvm     vm vddi vss vm_replica
xvmh    vmh vddi vss vm_replica
xcas    ncas vm nb vdd vss pcas cas_bias

* integrating capacitors
xc1     in x  sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
xc2     ylead vss sky130_fd_pr__cap_mim_m3_1 W=66 L=66 MF=1

* phase lead
* About 2.6 kohm in series with C2 gives a lead of w R C2, which grows with
* frequency as the amplifiers' and buffers' lag does. The drawn gm_lin's
* wiring adds lag, so the length went from 24 to 44 um with the layout.
xrlead  y ylead vss sky130_fd_pr__res_high_po W=5.73 L=44

* buffers
xbufa   x ba ba nbf vdd vss buf
xbufb   y bb bb nbf vdd vss buf
xbufc   x bc bc nbf vdd vss buf

* transconductors
* Ga: X to Y, inverting. Gb: Y to X. Gc: X to X, the damping.
xga     ba ba vm y nb vdd vddi vss ncas pcas gm_lin_n
xgb     bb bb vm x nb vdd vddi vss ncas pcas gm_lin_p
xgc     bc bc vm x nb vdd vddi vss ncas pcas gm_lin_n

* hold and output
* hold_sw ties X and Y to VMH, a replica that nothing else uses, because
* during HOLD C1 drives its whole input current into that node. out_hold
* parts out_sf from X and holds its input at VM, so OUT stays quiet.
xhold   x y vmh hold vdd vss hold_sw
xohold  x sfin vm hold vdd vss out_hold
xout    sfin out nbf vdd vss osense osense out_sf

* estimated wire loads
cwx     x vss 10f
cwy     y vss 10f

.ends hpf
