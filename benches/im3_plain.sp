* im3_plain: IM3 with and without the cancelling path, each tuned to 4 MHz
* ==========================================================================
*  im3_plain.sp  --  IM3 improvement over the plain filter
* ==========================================================================
.param iref_lin=70u iref_plain=25u iref_load=70u
.options reltol=1e-4

.include ../spice/hpf.spice
.include ../build/spice/sections.spice

* comparison filter
* hpf_plain is the same section with every aux input at signal ground, so
* each transconductor is two plain units driven through the -1 amplifier
* (made from hpf.spice by mk/sections.py).

* supplies
vdd     vdd  0 {vdd}
vddl    vddl 0 {vdd}
vddr    vddr 0 {vdd}

* controls, awake
vpd     pd   0 0
vhold   hold 0 0

* reference currents from bench pfet mirrors
* The load sections stay at the linearized filter's 4 MHz setting.
isetlin pgl 0 {iref_lin}
xpdlin  pgl   pgl vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpolin  ireflin pgl vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
isetpl  pgp 0 {iref_plain}
xpdpl   pgp   pgp vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpopl   irefpl pgp vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
isetld  pgd 0 {iref_load}
xpdld   pgd   pgd vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpold1  irefla pgd vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpold2  ireflb pgd vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32

* source
* Two 100 mV-peak tones in series behind 50 ohm.
vtone1  src1 0    dc 0.9 ac 1 sin(0 0.1 10e6)
vtone2  src  src1 dc 0 sin(0 0.1 11e6)
rsrc    src  in 50

* linearized and plain filters, each with the next section as its load
xlin    in outa ireflin pd hold vdd 0 hpf
xloada  outa outla irefla pd hold vddl 0 hpf
cla     outla 0 0.5p
xplain  in outb irefpl pd hold vdd 0 hpf_plain
xloadb  outb outlb ireflb pd hold vddl 0 hpf
clb     outlb 0 0.5p

.control
set num_threads=1

* linearized filter: cutoff search, 4 MHz
* fc follows IREF nearly as a power law, so a secant on ln fc against
* ln IREF from two starting points leaves under 0.01% in fc after six
* runs; IREF stays within 1 to 400 uA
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
    let inew = inew * (inew ge 1e-6) * (inew le 400e-6) + 1e-6 * (inew lt 1e-6) + 400e-6 * (inew gt 400e-6)
    set ia = $ib
    set ya = $yb
    set ib = "$&inew"
    set cur = $ib
  end
  alterparam iref_lin = $cur
  alterparam iref_load = $cur
  reset
  ac dec 40 1e4 3e7
  let gain = vdb(outa)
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
let best = best * (best ge 1e-6) * (best le 400e-6) + 1e-6 * (best lt 1e-6) + 400e-6 * (best gt 400e-6)
set best = "$&best"
alterparam iref_lin = $best
alterparam iref_load = $best
reset
let iref_linearized_ua = $best * 1e6
print iref_linearized_ua


* plain filter: cutoff search, 4 MHz
* fc follows IREF nearly as a power law, so a secant on ln fc against
* ln IREF from two starting points leaves under 0.01% in fc after six
* runs; IREF stays within 1 to 400 uA
unset ya yb
set ia = 20e-6
set ib = 35e-6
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
    let inew = inew * (inew ge 1e-6) * (inew le 400e-6) + 1e-6 * (inew lt 1e-6) + 400e-6 * (inew gt 400e-6)
    set ia = $ib
    set ya = $yb
    set ib = "$&inew"
    set cur = $ib
  end
  alterparam iref_plain = $cur
  reset
  ac dec 40 1e4 3e7
  let gain = vdb(outb)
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
let best = best * (best ge 1e-6) * (best le 400e-6) + 1e-6 * (best lt 1e-6) + 400e-6 * (best gt 400e-6)
set best = "$&best"
alterparam iref_plain = $best
reset
let iref_plain_ua = $best * 1e6
print iref_plain_ua

* two tones, 2 us to settle and a 2 us window
* Both filters share the source, so one transient gives both records.
tran 0.5n 4u 0 0.5n
linearize v(outa) v(outb)
wrdata im3_lin.txt v(outa)
wrdata im3_plain.txt v(outb)
destroy all

.endc
.end
