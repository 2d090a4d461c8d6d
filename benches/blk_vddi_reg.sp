* blk_vddi_reg: VDDI regulator loop, start-up and power-down with a filter as load
* ==========================================================================
*  blk_vddi_reg.sp  --  VDDI regulator in a whole section
* ==========================================================================
.param iref=75u

.include ../spice/hpf.spice
.include ../build/spice/sections.spice

* --------------------------------------------------------------------------
*  Fixture
* --------------------------------------------------------------------------
* supplies
* Every supply ramps from 0 in 1 us through 1 ohm in the transient and
* sits at its DC value in the AC runs. The regulator has a source of its
* own, so that its share of the current can be read. The load section and
* the bench mirror have theirs as well.
vdd     vdds   0 dc {vdd} pwl(0 0 1u {vdd})
rvdd    vdds   vdd  1
vddreg  vddrs  0 dc {vdd} pwl(0 0 1u {vdd})
rvddreg vddrs  vddreg 1
vddl    vddls  0 dc {vdd} pwl(0 0 1u {vdd})
rvddl   vddls  vddl 1
vddr    vddrrs 0 dc {vdd} pwl(0 0 1u {vdd})
rvddr   vddrrs vddr 1

* controls
* PD is low until 20 us and high after it. HOLD rises with PD, as the
* sequencer drives it, so X and Y do not float in power-down.
vpd     pd   0 dc 0 pwl(0 0 20u 0 20.01u {vdd})
vhold   hold 0 dc 0 pwl(0 0 20u 0 20.01u {vdd})
vpdl    pdl  0 0
vholdl  holdl 0 0

* reference current
* The tuning DAC sinks IREF through an nfet mirror, so PG cannot be pulled
* below ground while VDD is still low. The mirror output into the DUT is
* counted on VDD, as in the pd bench.
iset    0 ng {iref}
xnd     ng ng 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xno     pg ng 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpd     pg    pg vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpo     iref  pg vdd  vdd  sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpol    irefl pg vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32

* source
vsrc    src 0 dc 0.9 pwl(0 0 1u 0.9)
rsrc    src in 50

* --------------------------------------------------------------------------
*  Device under test
* --------------------------------------------------------------------------
* The section with the regulator's input brought out to a loop break after
* its replica, and the regulator on a supply of its own (hpf_open, made
* from hpf.spice by mk/sections.py). The other loops are closed here.
xdut    in out iref pd hold vdd 0 vddreg vm vmr vm_reg vddi ba ba bb bb bc bc
+       ga1 ga1 gac gac gb1 gb1 gbc gbc gc1 gc1 gcc gcc os os ref ref hpf_open

* load
xload   out outl irefl pdl holdl vddl 0 hpf
cl      outl 0 0.5p

* --------------------------------------------------------------------------
*  Loop break and probe
* --------------------------------------------------------------------------
* A series voltage source from the regulator's replica to the amplifier's
* input and a shunt current source into the replica, both at zero until
* the control block drives one.
vi_reg  vm_reg vmr dc 0 ac 0
ii_reg  0 vmr dc 0 ac 0

* AC current into VDDI for its impedance
iz      0 vddi dc 0 ac 0

.control
set num_threads=1

* --------------------------------------------------------------------------
*  Loop gain at both settings
* --------------------------------------------------------------------------
* 75 uA lies near the 4 MHz setting and 11 uA near the 1 MHz one.
foreach setting 75u 11u
  alterparam iref = $setting
  reset

  * voltage injection
  alter vi_reg ac = 1
  ac dec 20 1e3 1e10
  alter vi_reg ac = 0
  let tv = -v(vmr) / v(vm_reg)
  set first = $curplot

  * current injection
  alter ii_reg ac = 1
  ac dec 20 1e3 1e10
  alter ii_reg ac = 0
  let iforward = -i(vi_reg)
  let ti = (1 - iforward) / iforward
  let tv = {$first}.tv

  * margin at the last unity crossing
  let loopgain = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(loopgain)
  let phase_deg = ph(loopgain) * 180 / pi
  let phase_step = cph(loopgain) * 180 / pi
  let above = gain_db gt 0
  let position = vector(length(gain_db))
  let last = vecmax(above * position)
  set last = "$&last"
  let pm = 0
  let ugf_mhz = 0
  if vecmax(above) > 0 and $last < length(gain_db) - 1
    let next = $last + 1
    set next = "$&next"
    let fraction = gain_db[$last] / (gain_db[$last] - gain_db[$next])
    let ugf_mhz = frequency[$last] * (frequency[$next] / frequency[$last]) ^ fraction / 1e6
    let phase_ugf = phase_deg[$last] + fraction * (phase_step[$next] - phase_step[$last])
    if phase_ugf > 180
      let phase_ugf = phase_ugf - 360
    end
    if phase_ugf < -180
      let phase_ugf = phase_ugf + 360
    end
    let pm = 180 - abs(phase_ugf)
  end
  let dc_gain_db = gain_db[0]

  * In dropout the loop gain stays below 0 dB at every frequency, so the
  * loop cannot oscillate and has no crossing to read.
  if vecmax(gain_db) < 0
    let pm = 180
  end
  set pm_now = "$&pm"
  set ugf_now = "$&ugf_mhz"
  set dc_now = "$&dc_gain_db"

  * VDDI impedance at the tones
  alter iz ac = 1
  ac dec 20 1e5 1e8
  alter iz ac = 0
  let z = mag(v(vddi))
  meas ac z10 find z at=10e6
  set z_now = "$&z10"

  * figures of this setting
  echo "iref $setting: margin $pm_now deg at $ugf_now MHz, loop gain $dc_now dB at 1 kHz, VDDI $z_now ohm at 10 MHz"
  setplot const
  if $setting = 75u
    let pm_4mhz_deg = $pm_now
    let ugf_4mhz_mhz = $ugf_now
    let loop_dc_4mhz_db = $dc_now
    let z_vddi_4mhz_ohm = $z_now
  else
    let pm_1mhz_deg = $pm_now
    let ugf_1mhz_mhz = $ugf_now
    let loop_dc_1mhz_db = $dc_now
    let z_vddi_1mhz_ohm = $z_now
  end
  destroy all
end

* --------------------------------------------------------------------------
*  Start-up and power-down
* --------------------------------------------------------------------------
* uic starts every node at 0 V with the supplies. VM has settled after the
* last sample more than 1% from its value at 19.9 us. The regulator's own
* current is its supply current less the pass device's, over 18 to 20 us.
* The power-down current is averaged over the last 2 us, 18 us after PD
* rises.
alterparam iref = 75u
reset
save all
tran 5n 40u 0 5n uic
meas tran vm_v find v(vm) at=19.9u
meas tran vmr_v find v(vmr) at=19.9u
meas tran vddi_v find v(vddi) at=19.9u
meas tran vref_v find v(xdut.xreg.ref) at=19.9u
let awake = time lt 20u
let vm_out = abs(v(vm) - vm_v) gt 0.01 * vm_v
let vddi_out = abs(v(vddi) - vddi_v) gt 0.01 * vddi_v
let vm_settle_us = vecmax(awake * vm_out * time) * 1e6
let vddi_settle_us = vecmax(awake * vddi_out * time) * 1e6
meas tran reg_on avg i(vddreg) from=18u to=20u
let pass_id = i(v.xdut.xreg.vpass)
meas tran pass_on avg pass_id from=18u to=20u
meas tran reg_pd avg i(vddreg) from=38u to=40u
meas tran section_pd avg i(vdd) from=38u to=40u
let reg_current_ua = -reg_on * 1e6
let reg_own_ua = (-reg_on - abs(pass_on)) * 1e6
let pd_reg_ua = -reg_pd * 1e6
let pd_section_ua = -section_pd * 1e6

* figures
print pm_4mhz_deg
print ugf_4mhz_mhz
print loop_dc_4mhz_db
print z_vddi_4mhz_ohm
print pm_1mhz_deg
print ugf_1mhz_mhz
print loop_dc_1mhz_db
print z_vddi_1mhz_ohm
print vm_v
print vmr_v
print vddi_v
print vref_v
print vm_settle_us
print vddi_settle_us
print reg_current_ua
print reg_own_ua
print pd_reg_ua
print pd_section_ua
.endc
.end
