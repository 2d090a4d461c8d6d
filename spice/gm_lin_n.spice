* ==========================================================================
*  gm_lin_n.spice  --  linearized transconductor, inverting
* ==========================================================================
* Two units take the -1 tap on their inp gates and one unit takes the
* -10/8 tap on its inn gate, so the cubic terms cancel and
* iout = -0.375 gm vin.

.subckt gm_lin_n in aux ref out nb vdd vddi vss ncas pcas

* amplifiers
xamp1   in  sum1 sum1 amp1 tap1 vddi vss inv_amp_1
xampc   aux sumc sumc ampc tapc vddi vss inv_amp_c

* main path
xu1     tap1 ref  out nb vdd vss ncas pcas unit_gm
xu2     tap1 ref  out nb vdd vss ncas pcas unit_gm

* cancelling path
xu3     ref  tapc out nb vdd vss ncas pcas unit_gm

* tap load trim
* The -1 tap sees 2 units and two gates, the other 2.5 units and one gate.
* This half-size gate brings the second tap to the same RC.
xdum    ref tapc ref ref sky130_fd_pr__nfet_01v8_lvt L=0.5 W=12 nf=2
+       ad=1.74 as=3.48 pd=12.58 ps=25.16

.ends gm_lin_n
