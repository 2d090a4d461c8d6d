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

* One sequencer wakes both filters. Its PD and HOLD carry two filters'
* load, twice the product's, so their edges are if anything slower. With a
* sequencer for each filter the bench took 24 to 31 minutes a corner.
xseq    clk rst_n wake pd hold ready vdd 0 hpf_seq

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
xlo     in outlo ireflo pd hold vdd 0 hpf
xloadlo outlo outllo irefll pdl holdl vddl 0 hpf
cllo    outllo 0 0.5p
xhi     in outhi irefhi pd hold vdd 0 hpf
xloadhi outhi outlhi irefhl pdl holdl vddl 0 hpf
clhi    outlhi 0 0.5p

.control
set num_threads=1
* 1 ns steps give 100 points in each period of the probe tone. The last
* microsecond sets the final amplitude, from 0.6 us after the slowest
* wake-up (2.9 us after WAKE at 0.5 us, slow_cold).
tran 1n 5u 0 1n

* output levels before WAKE and at the end
* A level off the rails fails the run through tuned.py, which takes a line
* beginning with Error as fatal.
meas tran supply    find v(vdd)   at=4.5u
meas tran pd_min    min  v(pd)    from=0.3u to=0.5u
meas tran hold_min  min  v(hold)  from=0.3u to=0.5u
meas tran ready_max max  v(ready) from=0.3u to=0.5u
meas tran pd_max    max  v(pd)    from=3.5u to=5u
meas tran hold_max  max  v(hold)  from=3.5u to=5u
meas tran ready_min min  v(ready) from=3.5u to=5u
if pd_min < 0.9 * supply | hold_min < 0.9 * supply | ready_max > 0.1 * supply
  echo "Error: sequencer outputs not at clean levels before WAKE"
end
if pd_max > 0.1 * supply | hold_max > 0.1 * supply | ready_min < 0.9 * supply
  echo "Error: sequencer outputs not at clean levels after READY"
end

* settle count, 20 clock periods of 100 ns from PD to HOLD
* The kit cells switch in tens of picoseconds, and a step that passes over
* a clock edge and the flops' new data at once skips a count; such a run
* fails here rather than wake the filter early.
let middle = supply / 2
meas tran pd_fall   when v(pd)=$&middle   fall=1
meas tran hold_fall when v(hold)=$&middle fall=1
let settle_cycles = (hold_fall - pd_fall) / 100e-9
print settle_cycles
if abs(settle_cycles - 20) > 0.05
  echo "Error: HOLD not released 20 clock periods after PD"
end

linearize v(outlo) v(outhi) v(wake) v(hold)
wrdata wake_out_low.txt v(outlo)
wrdata wake_out_high.txt v(outhi)
wrdata wake_wake.txt v(wake)
wrdata wake_hold.txt v(hold)
.endc
.end
