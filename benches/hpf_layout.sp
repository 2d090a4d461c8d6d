* hpf_layout: response of the extracted section at the 4 MHz setting
* ==========================================================================
*  hpf_layout.sp  --  extracted section's response at the 4 MHz setting
* ==========================================================================
* Run through benches/tuned.py, which finds iref_high for the 4 MHz cutoff
* with benches/search.sp. The configuration supplies hpf as extracted
* from its layout, which comes ahead of any other definition.

* supplies
* The load section has its own supply so that VDD carries only the DUT.
vdd     vdd  0 {vdd}
vddl    vddl 0 {vdd}

* controls, awake with HOLD released
vpd     pd   0 0
vhold   hold 0 0

* reference current from a bench pfet mirror
iset    pg 0 {iref_high}
xpd     pg    pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpo     iref  pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpol    irefl pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32

* source behind 50 ohm
vsrc    src 0 dc 0.9 ac 1
rsrc    src in 50

* device under test, and the next section as its load
xdut    in out iref pd hold vdd 0 hpf
xload   out outl irefl pd hold vddl 0 hpf
cl      outl 0 0.5p

.control
set num_threads=1
set wr_singlescale
ac dec 40 1e4 1e8
let gain = vdb(out)
wrdata hpf_layout_high.txt gain
.endc
.end
