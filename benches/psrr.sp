* psrr: supply to output against input to output, 4 MHz setting
* ==========================================================================
*  psrr.sp  --  supply rejection of the section
* ==========================================================================
.param iref=70u

.include ../spice/hpf.spice

* supplies
* The supply of the section under test carries the AC probe. The load
* section and the bench mirror have quiet supplies of their own, as an
* IREF source with its own rejection would.
vdd     vdd  0 dc {vdd} ac 0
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

* regulator headroom
op
let vddi_v = v(xdut.vddi)
let vm_v = v(xdut.vm)
print vddi_v vm_v
destroy all

* input to output
ac dec 40 5e4 2e7
let in_out = vdb(out)
meas ac in_0p1mhz_db find in_out at=0.1e6
meas ac in_1mhz_db find in_out at=1e6
meas ac in_4mhz_db find in_out at=4e6
meas ac in_10mhz_db find in_out at=10e6
print in_0p1mhz_db in_1mhz_db in_4mhz_db in_10mhz_db
set in_0p1 = "$&in_0p1mhz_db"
set in_1 = "$&in_1mhz_db"
set in_4 = "$&in_4mhz_db"
set in_10 = "$&in_10mhz_db"
destroy all

* supply to output, and to the inner nets that carry it
* VDDI and VM show the path through the regulator and the replicas, X and
* Y the one through the transconductors' outputs.
alter vsrc acmag = 0
alter vdd acmag = 1
ac dec 40 5e4 2e7
let vdd_out = vdb(out)
let vdd_vddi = vdb(xdut.vddi)
let vdd_vm = vdb(xdut.vm)
let vdd_x = vdb(xdut.x)
let vdd_y = vdb(xdut.y)
meas ac vdd_0p1mhz_db find vdd_out at=0.1e6
meas ac vdd_1mhz_db find vdd_out at=1e6
meas ac vdd_4mhz_db find vdd_out at=4e6
meas ac vdd_10mhz_db find vdd_out at=10e6
meas ac vddi_0p1mhz_db find vdd_vddi at=0.1e6
meas ac vddi_1mhz_db find vdd_vddi at=1e6
meas ac vddi_4mhz_db find vdd_vddi at=4e6
meas ac vddi_10mhz_db find vdd_vddi at=10e6
meas ac vm_0p1mhz_db find vdd_vm at=0.1e6
meas ac vm_1mhz_db find vdd_vm at=1e6
meas ac vm_4mhz_db find vdd_vm at=4e6
meas ac vm_10mhz_db find vdd_vm at=10e6
meas ac x_0p1mhz_db find vdd_x at=0.1e6
meas ac x_1mhz_db find vdd_x at=1e6
meas ac x_4mhz_db find vdd_x at=4e6
meas ac x_10mhz_db find vdd_x at=10e6
meas ac y_0p1mhz_db find vdd_y at=0.1e6
meas ac y_1mhz_db find vdd_y at=1e6
meas ac y_4mhz_db find vdd_y at=4e6
meas ac y_10mhz_db find vdd_y at=10e6
print vdd_0p1mhz_db vdd_1mhz_db vdd_4mhz_db vdd_10mhz_db
print vddi_0p1mhz_db vddi_1mhz_db vddi_4mhz_db vddi_10mhz_db
print vm_0p1mhz_db vm_1mhz_db vm_4mhz_db vm_10mhz_db
print x_0p1mhz_db x_1mhz_db x_4mhz_db x_10mhz_db
print y_0p1mhz_db y_1mhz_db y_4mhz_db y_10mhz_db

* rejection, input to output less supply to output
let psrr_0p1mhz_db = $in_0p1 - vdd_0p1mhz_db
let psrr_1mhz_db = $in_1 - vdd_1mhz_db
let psrr_4mhz_db = $in_4 - vdd_4mhz_db
let psrr_10mhz_db = $in_10 - vdd_10mhz_db
print psrr_0p1mhz_db psrr_1mhz_db psrr_4mhz_db psrr_10mhz_db
.endc
.end
