* ==========================================================================
*  gm_lin_p.spice  --  linearized transconductor, non-inverting
* ==========================================================================
* Two units take the -1 tap on their inn gates and one unit takes the
* -18/14 tap on its inp gate, so the cubic terms cancel and
* iout = +0.36 gm vin.

.subckt gm_lin_p in aux ref out nb vdd vddi vss ncas pcas

* amplifiers
xamp1   in  sum1 sum1 amp1 tap1 vddi vss inv_amp_1
xampc   aux sumc sumc ampc tapc vddi vss inv_amp_c

* main path
xu1     ref  tap1 out nb vdd vss ncas pcas unit_gm
xu2     ref  tap1 out nb vdd vss ncas pcas unit_gm

* cancelling path
xu3     tapc ref  out nb vdd vss ncas pcas unit_gm

* tap load trim
* Both taps see the same strings and dividers, and the -1 tap two gates.
* This gate gives the other tap the same load, so both taps have one RC.
xdum    ref tapc ref ref sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=4
+       ad=2.9 as=4.35 pd=21.16 ps=31.74

.ends gm_lin_p
