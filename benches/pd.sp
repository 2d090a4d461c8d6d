* pd: supply current in power-down, clock running, 4 MHz reference applied
* ==========================================================================
*  pd.sp  --  power-down current from a transient
* ==========================================================================
* Run through benches/tuned.py, which sets iref_high for the 4 MHz cutoff.

.include ../spice/hpf.spice
.include ../build/spice/hpf_seq.spice

* supplies
* VDD carries the filter, the routed sequencer and the reference current.
vdd     vdd  0 {vdd}
vddl    vddl 0 {vdd}
vddr    vddr 0 {vdd}

* sequencer, held in power-down with its 10 MHz clock running
vclk    clksrc  0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk    clksrc  clk 100
cclk    clk     0 10f
vrst    rstsrc  0 pwl(0 0 200n 0 201n {vdd})
rrst    rstsrc  rst_n 100
crst    rst_n   0 10f
vwake   wakesrc 0 dc 0
rwake   wakesrc wake 100
cwake   wake    0 10f
* vseq reads the sequencer's own share of the VDD current.
vseq    vdd     vdds 0
xseq    clk rst_n wake pd hold ready vdds 0 hpf_seq

* reference current, 4 MHz setting, from a bench pfet mirror
* In power-down the series switch opens and the mirror output collapses.
iset    pg 0 {iref_high}
xpd     pg    pg vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpo     iref  pg vdd  vdd  sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpol    irefl pg vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32

* source behind 50 ohm, quiet
vsrc    src 0 dc 0.9
rsrc    src in 50

* filter, and the next section awake on its own supply
xdut    in out iref pd hold vdd 0 hpf
vpdl    pdl   0 0
vholdl  holdl 0 0
xload   out outl irefl pdl holdl vddl 0 hpf
cl      outl 0 0.5p

.control
set num_threads=1
tran 1n 10u 0 5n
meas tran pd_avg avg i(vdd) from=8u to=10u
meas tran seq_avg avg i(vseq) from=8u to=10u
let pd_current_ua = -pd_avg * 1e6
let seq_current_ua = seq_avg * 1e6
print pd_current_ua seq_current_ua

* output levels
* The sequencer's flops start unknown, so a level off the rails fails the
* run through tuned.py, which takes a line beginning with Error as fatal.
meas tran supply    find v(vdd)   at=9u
meas tran pd_min    min  v(pd)    from=8u to=10u
meas tran hold_min  min  v(hold)  from=8u to=10u
meas tran ready_max max  v(ready) from=8u to=10u
if pd_min < 0.9 * supply
  echo "Error: PD below 90% of VDD in power-down"
end
if hold_min < 0.9 * supply
  echo "Error: HOLD below 90% of VDD in power-down"
end
if ready_max > 0.1 * supply
  echo "Error: READY above 10% of VDD in power-down"
end
.endc
.end
