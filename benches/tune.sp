* tune: cutoff by tail current at 1 and 4 MHz, response against the ideal
* ==========================================================================
*  tune.sp  --  cutoff search and response at both settings
* ==========================================================================
.param iref=20u

.include ../spice/hpf.spice

* supplies
* The load section has its own supply so that VDD carries only the DUT.
vdd     vdd  0 {vdd}
vddl    vddl 0 {vdd}

* controls
* Awake with HOLD released, the state the sequencer leaves.
vpd     pd   0 0
vhold   hold 0 0

* reference current
* An ideal sink into a bench pfet mirror, as the tuning DAC would source it.
iset    pg 0 {iref}
xpd     pg   pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpo     iref pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpol    irefl pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32

* source
* The previous stage drives IN through 50 ohm.
vsrc    src 0 dc 0.9 ac 1
rsrc    src in 50

* device under test
xdut    in out iref pd hold vdd 0 hpf

* load
* OUT drives a second section at the same setting, which ends in 0.5 pF.
xload   out outl irefl pd hold vddl 0 hpf
cl      outl 0 0.5p

* C1 reference
* A copy of C1 gives its value at this corner for the X capacitance.
vcref   cref 0 dc 0 ac 1
xcref   cref 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1

.control
set num_threads=1
set wr_singlescale

* cutoff search on IREF
foreach setting 1e6 4e6
  * fc follows IREF nearly as a power law, so a secant on ln fc against
  * ln IREF from two starting points leaves under 0.01% in fc after six
  * runs; IREF stays within 8 to 250 uA
  unset ya yb
  if $setting < 2e6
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
    let y = ln(fc / $setting)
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

  * final response
  set best = "$&best"
  alterparam iref = $best
  reset
  ac dec 40 1e4 1e8
  let gain = vdb(out)
  if $setting < 2e6
    wrdata tune_low.txt gain
    let iref_low_ua = $best * 1e6
    print iref_low_ua
  else
    wrdata tune_high.txt gain
    let iref_high_ua = $best * 1e6
    print iref_high_ua
  end
  destroy all
end

* operating point, 4 MHz setting
op
let vm_v = v(xdut.vm)
print vm_v

* X's level against VM, and VDDI
* The tail and mirror margins are not printed: they read the units'
* devices by name, which the extracted gm_lin does not keep.
let x_offset_mv = (v(xdut.x) - v(xdut.vm)) * 1e3
let vddi_v = v(xdut.vddi)
print x_offset_mv vddi_v

* X capacitance and IN to Y shape, 4 MHz setting
* The ratio is taken from C1's own input, past R1, so that R1 Gc does not
* add to it.
ac dec 40 1e5 2e8
let ratio = real(v(xdut.in1) / v(xdut.x))
let cref = imag(i(vcref)) / (-2 * pi * frequency)
* Re(v(in)/v(x)) = 1 + Cx/C1 - (f0/f)^2, so two frequencies remove the gyrator.
meas ac r50 find ratio at=50e6
meas ac r100 find ratio at=100e6
meas ac c100 find cref at=100e6
let cx_pf = c100 * ((4 * r100 - r50) / 3 - 1) * 1e12
print cx_pf
let gy = vdb(xdut.y)
meas ac ypk max gy
meas ac ylow find gy at=0.4e6
meas ac yhigh find gy at=40e6
let in_y_bandpass = (ylow lt ypk - 10) * (yhigh lt ypk - 10)
print in_y_bandpass
.endc
.end
