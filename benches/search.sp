* search: reference current for a cutoff, for the benches with the sequencer
* ==========================================================================
*  search.sp  --  IREF bisection on the filter and its load
* ==========================================================================
* The sequencer holds the filter in power-down at the operating point, so
* the benches that carry it find their IREF in this deck first, with PD and
* HOLD tied low. benches/tuned.py puts the cutoff in place of TARGET_HZ.
.param iref=20u

.include ../spice/hpf.spice

* supplies
vdd     vdd  0 {vdd}
vddl    vddl 0 {vdd}
vddr    vddr 0 {vdd}

* controls, awake
vpd     pd   0 0
vhold   hold 0 0

* reference current from a bench pfet mirror
iset    pg 0 {iref}
xpd     pg    pg vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpo     iref  pg vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpol    irefl pg vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32

* source behind 50 ohm
vsrc    src 0 dc 0.9 ac 1
rsrc    src in 50

* filter and the next section as its load
xdut    in out iref pd hold vdd 0 hpf
xload   out outl irefl pd hold vddl 0 hpf
cl      outl 0 0.5p

.control
set num_threads=1
* 8 to 250 uA spans the range's 14 to 149 uA with room for mismatch, and
* 13 halvings leave 0.04% in IREF
set lo = 8e-6
set hi = 250e-6
repeat 13
  let mid = sqrt($lo * $hi)
  set mid = "$&mid"
  alterparam iref = $mid
  reset
  ac dec 40 1e4 3e7
  let gain = vdb(out)
  let pk = 0
  let fc = 0
  meas ac pk max gain
  meas ac fc when gain=pk-1 cross=1
  if fc < TARGET_HZ
    set lo = $mid
  else
    set hi = $mid
  end
  destroy all
end
let iref_found = sqrt($lo * $hi)
print iref_found
.endc
.end
