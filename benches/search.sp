* search: reference current for a cutoff, for the benches with the sequencer
* ==========================================================================
*  search.sp  --  IREF search on the filter and its load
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
* fc follows IREF nearly as a power law, so a secant on ln fc against
* ln IREF from two starting points leaves under 0.01% in fc after six
* runs; IREF stays within 8 to 250 uA
unset ya yb
if TARGET_HZ < 2e6
  set ia = 16e-6
  set ib = 26e-6
else
  set ia = 70e-6
  set ib = 115e-6
end
repeat 6
  set cur = $ia
  if $?ya
    set cur = $ib
  end
  if $?yb
    let dy = $yb - $ya
    let inew = $ib
    if abs(dy) gt 1e-9
      let inew = exp(ln($ib) - $yb * (ln($ib) - ln($ia)) / dy)
    end
    let inew = inew * (inew ge 8e-6) * (inew le 250e-6) + 8e-6 * (inew lt 8e-6) + 250e-6 * (inew gt 250e-6)
    set ia = $ib
    set ya = $yb
    set ib = "$&inew"
    set cur = $ib
  end
  alterparam iref = $cur
  reset
  ac dec 40 1e4 3e7
  let gain = vdb(out)
  let pk = 0
  let fc = 0
  meas ac pk max gain
  meas ac fc when gain=pk-1 cross=1
  let y = ln(fc / TARGET_HZ)
  if $?ya
    set yb = "$&y"
  else
    set ya = "$&y"
  end
  destroy all
end
let dy = $yb - $ya
let iref_found = $ib
if abs(dy) gt 1e-9
  let iref_found = exp(ln($ib) - $yb * (ln($ib) - ln($ia)) / dy)
end
let iref_found = iref_found * (iref_found ge 8e-6) * (iref_found le 250e-6) + 8e-6 * (iref_found lt 8e-6) + 250e-6 * (iref_found gt 250e-6)
print iref_found
.endc
.end
