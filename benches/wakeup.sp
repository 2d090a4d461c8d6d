* wakeup: sequencer wake-up to 1% of final passband gain, both settings
* ==========================================================================
*  wakeup.sp  --  wake-up time at the 1 and 4 MHz settings
* ==========================================================================
* Run through benches/tuned.py, which sets iref_low and iref_high.

.include ../spice/hpf.spice
.include ../build/spice/hpf_seq.spice

* supplies
vdd     vdd  0 {vdd}
vddl    vddl 0 {vdd}
vddr    vddr 0 {vdd}

* sequencer: reset released at 0.2 us, WAKE at 0.5 us, 10 MHz clock
vclk    clksrc  0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk    clksrc  clk 100
cclk    clk     0 10f
vrst    rstsrc  0 pwl(0 0 200n 0 201n {vdd})
rrst    rstsrc  rst_n 100
crst    rst_n   0 10f
vwake   wakesrc 0 pwl(0 0 500n 0 501n {vdd})
rwake   wakesrc wake 100
cwake   wake    0 10f

* Each filter has a sequencer of its own, so every PD and HOLD sees one
* filter's load, as in the product.
xseqlo  clk rst_n wake pdlo holdlo readylo vdd 0 hpf_seq
xseqhi  clk rst_n wake pdhi holdhi readyhi vdd 0 hpf_seq

* reference currents from bench pfet mirrors
isetlo  pgl 0 {iref_low}
xpdlo   pgl    pgl vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpolo   ireflo pgl vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpllo   irefll pgl vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
isethi  pgh 0 {iref_high}
xpdhi   pgh    pgh vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpohi   irefhi pgh vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xplhi   irefhl pgh vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32

* probe tone, 50 mV at 10 MHz behind 50 ohm
vsrc    src 0 dc 0.9 sin(0.9 0.05 10e6)
rsrc    src in 50

* filters at both settings, each with the next section awake as its load
vpdl    pdl   0 0
vholdl  holdl 0 0
xlo     in outlo ireflo pdlo holdlo vdd 0 hpf
xloadlo outlo outllo irefll pdl holdl vddl 0 hpf
cllo    outllo 0 0.5p
xhi     in outhi irefhi pdhi holdhi vdd 0 hpf
xloadhi outhi outlhi irefhl pdl holdl vddl 0 hpf
clhi    outlhi 0 0.5p

.control
set num_threads=1
tran 0.5n 8u 0 0.5n

* output levels before WAKE and at the end
* A level off the rails fails the run through tuned.py, which takes a line
* beginning with Error as fatal.
meas tran supply      find v(vdd)     at=7u
meas tran pdlo_min    min  v(pdlo)    from=0.3u to=0.5u
meas tran holdlo_min  min  v(holdlo)  from=0.3u to=0.5u
meas tran readylo_max max  v(readylo) from=0.3u to=0.5u
meas tran pdhi_min    min  v(pdhi)    from=0.3u to=0.5u
meas tran holdhi_min  min  v(holdhi)  from=0.3u to=0.5u
meas tran readyhi_max max  v(readyhi) from=0.3u to=0.5u
meas tran pdlo_max    max  v(pdlo)    from=3.5u to=8u
meas tran holdlo_max  max  v(holdlo)  from=3.5u to=8u
meas tran readylo_min min  v(readylo) from=3.5u to=8u
meas tran pdhi_max    max  v(pdhi)    from=3.5u to=8u
meas tran holdhi_max  max  v(holdhi)  from=3.5u to=8u
meas tran readyhi_min min  v(readyhi) from=3.5u to=8u
if pdlo_min < 0.9 * supply | holdlo_min < 0.9 * supply | readylo_max > 0.1 * supply
  echo "Error: low setting sequencer outputs not at clean levels before WAKE"
end
if pdhi_min < 0.9 * supply | holdhi_min < 0.9 * supply | readyhi_max > 0.1 * supply
  echo "Error: high setting sequencer outputs not at clean levels before WAKE"
end
if pdlo_max > 0.1 * supply | holdlo_max > 0.1 * supply | readylo_min < 0.9 * supply
  echo "Error: low setting sequencer outputs not at clean levels after READY"
end
if pdhi_max > 0.1 * supply | holdhi_max > 0.1 * supply | readyhi_min < 0.9 * supply
  echo "Error: high setting sequencer outputs not at clean levels after READY"
end

* HOLD edges
* measure.wakeup takes one HOLD for both settings, so the two releases must
* agree to well within the output sampling.
let middle = supply / 2
meas tran holdlo_fall when v(holdlo)=$&middle fall=1
meas tran holdhi_fall when v(holdhi)=$&middle fall=1
let hold_skew_ns = abs(holdhi_fall - holdlo_fall) * 1e9
print hold_skew_ns
if hold_skew_ns > 0.1
  echo "Error: the two HOLD releases differ by more than 0.1 ns"
end

linearize v(outlo) v(outhi) v(wake) v(holdhi)
wrdata wake_out_low.txt v(outlo)
wrdata wake_out_high.txt v(outhi)
wrdata wake_wake.txt v(wake)
wrdata wake_hold.txt v(holdhi)
.endc
.end
