* startup: supply ramp to every self-biased node within 1% of final
* ==========================================================================
*  startup.sp  --  settling of the self-biased nodes after power-up
* ==========================================================================
.param iref=75u

.include ../spice/hpf.spice

* supplies
* Both supplies ramp from 0 in 1 us through 1 ohm. The load section has its
* own supply so that VDD carries only the DUT.
vdd     vdds  0 pwl(0 0 1u {vdd})
rvdd    vdds  vdd  1
vddl    vddls 0 pwl(0 0 1u {vdd})
rvddl   vddls vddl 1

* controls
* Awake with HOLD released from the start.
vpd     pd   0 0
vhold   hold 0 0

* reference current
* The tuning DAC sinks IREF through an nfet mirror, so PG cannot be pulled
* below ground while VDD is still low.
iset    0 ng {iref}
xnd     ng ng 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xno     pg ng 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpd     pg    pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpo     iref  pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpol    irefl pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32

* source
* The previous stage comes up with the supply to its 0.9 V output level.
vsrc    src 0 pwl(0 0 1u 0.9)
rsrc    src in 50

* device under test
xdut    in out iref pd hold vdd 0 hpf

* load
xload   out outl irefl pd hold vddl 0 hpf
cl      outl 0 0.5p

.control
set num_threads=1

* ramp from zero
* uic starts every node at 0 V with the supplies, so no operating point is used.
save xdut.vm xdut.vmh xdut.vmr xdut.vddi xdut.xreg.ref xdut.nbf xdut.nb xdut.x xdut.y xdut.ba xdut.bb xdut.bc out
+    xdut.xga.amp1 xdut.xga.ampc xdut.xgb.amp1 xdut.xgb.ampc
+    xdut.xgc.amp1 xdut.xgc.ampc
tran 5n 30u 0 5n uic

* settling of each node
* A node has settled after the last sample that lies more than 1% from its
* value at the end of the run. Drift over the last 5 us shows that the
* run is long enough.
set nodes = ( xdut.vm xdut.vmh xdut.vmr xdut.vddi xdut.xreg.ref xdut.nbf xdut.nb xdut.x xdut.y xdut.ba xdut.bb xdut.bc out xdut.xga.amp1 xdut.xga.ampc xdut.xgb.amp1 xdut.xgb.ampc xdut.xgc.amp1 xdut.xgc.ampc )
let settle_us = 0
let drift_pct = 0
set slowest = none
let late = time ge 25e-6
let index = 0
repeat 19
  let index = index + 1
  set index = "$&index"
  set node = $nodes[$index]
  let wave = v($node)
  let final = wave[length(wave) - 1]
  let outside = abs(wave - final) gt 0.01 * abs(final)
  let node_us = vecmax(outside * time) * 1e6
  let node_drift = vecmax(late * abs(wave - final)) / abs(final) * 100
  set node_now = "$&node_us"
  echo "node $node settles at $node_now us"
  if node_us > settle_us
    let settle_us = node_us
    set slowest = $node
  end
  if node_drift > drift_pct
    let drift_pct = node_drift
  end
end

* figures
echo "slowest node: $slowest"
print settle_us
print drift_pct
.endc
.end
