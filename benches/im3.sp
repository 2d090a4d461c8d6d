* im3: two-tone intermodulation at the 4 MHz setting
* ==========================================================================
*  im3.sp  --  IM3 of two 100 mV tones at 10 and 11 MHz
* ==========================================================================
.param iref=70u
.options reltol=1e-4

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

* source
* Two 100 mV-peak tones in series behind 50 ohm.
vtone1  src1 0    dc 0.9 ac 1 sin(0 0.1 10e6)
vtone2  src  src1 dc 0 sin(0 0.1 11e6)
rsrc    src  in 50

* device under test and the next section as its load
xdut    in out iref pd hold vdd 0 hpf
xload   out outl irefl pd hold vddl 0 hpf
cl      outl 0 0.5p

.control
set num_threads=1

* cutoff search, 4 MHz
* fc follows IREF nearly as a power law, so a secant on ln fc against
* ln IREF from two starting points leaves under 0.01% in fc after six
* runs; IREF stays within 8 to 250 uA
unset ya yb
set ia = 70e-6
set ib = 115e-6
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
  let y = ln(fc / 4e6)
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

* two tones, 2 us to settle and a 2 us window
tran 0.5n 4u 0 0.5n
linearize v(out) v(xdut.x) v(xdut.vm) v(xdut.vmh) v(xdut.xga.tap1) v(xdut.xga.tapc) v(xdut.xgc.tap1) v(xdut.xgc.tapc)
wrdata im3.txt v(out)
wrdata im3_x.txt v(xdut.x)
wrdata im3_vm.txt v(xdut.vm)
wrdata im3_vmh.txt v(xdut.vmh)
wrdata im3_ga_tap1.txt v(xdut.xga.tap1)
wrdata im3_ga_tapc.txt v(xdut.xga.tapc)
wrdata im3_gc_tap1.txt v(xdut.xgc.tap1)
wrdata im3_gc_tapc.txt v(xdut.xgc.tapc)
.endc
.end
