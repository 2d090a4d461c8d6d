* noise: input-referred noise, 1 to 20 MHz, at the 1 MHz setting
* ==========================================================================
*  noise.sp  --  integrated input noise from .noise
* ==========================================================================
.param iref=11u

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

* device under test and the next section as its load
xdut    in out iref pd hold vdd 0 hpf
xload   out outl irefl pd hold vddl 0 hpf
cl      outl 0 0.5p

.control
set num_threads=1

* cutoff search, 1 MHz
* fc follows IREF nearly as a power law, so a secant on ln fc against
* ln IREF from two starting points leaves under 0.01% in fc after six
* runs; IREF stays within 8 to 250 uA
unset ya yb
set ia = 16e-6
set ib = 26e-6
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
  let y = ln(fc / 1e6)
  if $?ya
    set yb = "$&y"
  else
    set ya = "$&y"
  end
  destroy all
end
let dy = $yb - $ya
let best = $ib
if abs(dy) gt 1e-9
  let best = exp(ln($ib) - $yb * (ln($ib) - ln($ia)) / dy)
end
let best = best * (best ge 8e-6) * (best le 250e-6) + 8e-6 * (best lt 8e-6) + 250e-6 * (best gt 250e-6)
set best = "$&best"
alterparam iref = $best
reset
let iref_ua = $best * 1e6
print iref_ua

* integrated noise
* The load section's noise reaches OUT too, as it would in the chain.
noise v(out) vsrc dec 40 1e6 20e6
setplot noise2
let noise_uvrms = inoise_total * 1e6
let output_uvrms = onoise_total * 1e6
print noise_uvrms
print output_uvrms
.endc
.end
