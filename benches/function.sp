* function: whole filter woken by the sequencer, leakage against in-band tone
* ==========================================================================
*  function.sp  --  rejection of a 0.4 MHz tone at the 4 MHz setting
* ==========================================================================
* Run through benches/tuned.py, which sets iref_high for the 4 MHz cutoff.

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
xseq    clk rst_n wake pd hold ready vdd 0 hpf_seq

* reference current, 4 MHz setting, from a bench pfet mirror
iset    pg 0 {iref_high}
xpd     pg    pg vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpo     iref  pg vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpol    irefl pg vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32

* source
* Antenna leakage at 0.4 MHz and an in-band tone at 10 MHz, 100 mV each,
* behind 50 ohm.
vleak   src1 0    dc 0.9 sin(0 0.1 0.4e6)
vband   src  src1 dc 0 sin(0 0.1 10e6)
rsrc    src  in 50

* filter, and the next section awake as its load
xdut    in out iref pd hold vdd 0 hpf
vpdl    pdl   0 0
vholdl  holdl 0 0
xload   out outl irefl pdl holdl vddl 0 hpf
cl      outl 0 0.5p

.control
set num_threads=1
tran 0.5n 8u 0 1n

* output levels before WAKE and once READY
* A level off the rails fails the run through tuned.py, which takes a line
* beginning with Error as fatal.
meas tran supply    find v(vdd)   at=7u
meas tran pd_min    min  v(pd)    from=0.3u to=0.5u
meas tran hold_min  min  v(hold)  from=0.3u to=0.5u
meas tran ready_max max  v(ready) from=0.3u to=0.5u
meas tran pd_max    max  v(pd)    from=3u to=8u
meas tran hold_max  max  v(hold)  from=3u to=8u
meas tran ready_min min  v(ready) from=3u to=8u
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

linearize v(src) v(out)
wrdata function_src.txt v(src)
wrdata function_out.txt v(out)
.endc
.end
