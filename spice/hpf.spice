* ==========================================================================
*  hpf.spice  --  second-order Chebyshev gm-C high-pass section
* ==========================================================================
* H(s) = s^2 C1 C2 / (s^2 C1 C2 + s C2 Gc + Ga Gb), with X and Y separate.
* C2 is 0.86 C1, under 1/Q^2 = 1.093, because the units' output
* conductance and the capacitance on X lower Q. The lead resistor below
* takes out the amplifiers' excess phase, which grows with frequency, so
* both settings peak alike, and the input resistor takes out the damping
* transconductor's delay.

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

* input resistor
* Gc's delay tau makes it Gc (1 - s tau) on X, a negative capacitance
* tau Gc that grows with the tail current and lifted the 4 MHz setting's
* passband 0.6 dB over the ideal with the drawn gm_lin. R1 in series with
* C1 turns Gc into a capacitance R1 C1 Gc on X, which scales with Gc as the
* error does: 150 ohm (R1 C1 = 1.5 ns) in silicided poly, 48 ohm/sq.
xr1     in in1 sky130_fd_pr__res_generic_po W=5 L=15.6

* integrating capacitors
* C2 went from 66 to 65 um with R1, whose damping term R1 C1 Ga Gb / C2
* lowers both peaks.
* X takes C1's top plate, so the bottom plate's load to the substrate
* lands on IN1, which R1 and the source drive.
xc1     x in1 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
xc2     ylead vss sky130_fd_pr__cap_mim_m3_1 W=65 L=65 MF=1

* phase lead
* About 2.4 kohm in series with C2 gives a lead of w R C2, which grows with
* frequency as the amplifiers' and buffers' lag does. The drawn gm_lin's
* wiring adds lag, so the length went from 24 to 44 um with the layout,
* and back to 40 um with R1, which damps too.
xrlead  y ylead vss sky130_fd_pr__res_high_po W=5.73 L=40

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
