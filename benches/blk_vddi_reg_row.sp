* blk_vddi_reg_row: VM level and VDDI loop of vddi_reg on its replicas and six inverters
* ==========================================================================
*  blk_vddi_reg_row.sp  --  vddi_reg alone, VM level and loop margin
* ==========================================================================

* --------------------------------------------------------------------------
*  Supplies and controls
* --------------------------------------------------------------------------
vdd     vdd  0 dc {vdd}
vpd     pd   0 dc 0

* --------------------------------------------------------------------------
*  Device under test and load
* --------------------------------------------------------------------------
* The loop is broken between the regulator's replica and the amplifier's
* input, a gate, so voltage injection alone reads the loop gain. The load
* sits behind a zero-volt source that counts the pass device's current.
xreg    vm_in vddi pd vdd 0 vddi_reg
vbreak  vm_in vmr dc 0 ac 0
vload   vddi vddl dc 0
iz      0 vddi dc 0 ac 0

* replicas of the section
xvmr    vmr vddl 0 vm_replica
xvm     vm  vddl 0 vm_replica
xvmh    vmh vddl 0 vm_replica

* the six inverter amplifiers, each at its switching point
xa1     vm sa1 sa1 oa1 ta1 vddl 0 inv_amp_1
xa2     vm sa2 sa2 oa2 ta2 vddl 0 inv_amp_1
xa3     vm sa3 sa3 oa3 ta3 vddl 0 inv_amp_1
xc1     vm sc1 sc1 oc1 tc1 vddl 0 inv_amp_c
xc2     vm sc2 sc2 oc2 tc2 vddl 0 inv_amp_c
xc3     vm sc3 sc3 oc3 tc3 vddl 0 inv_amp_c

.control
set num_threads=1

* --------------------------------------------------------------------------
*  Levels and currents
* --------------------------------------------------------------------------
op
let vm_v = v(vm)
let vddi_v = v(vddi)
let vref_v = v(xreg.ref)
let pass_ua = i(vload) * 1e6
let reg_own_ua = (-i(vdd) - i(vload)) * 1e6
print vm_v vddi_v vref_v pass_ua reg_own_ua

* --------------------------------------------------------------------------
*  Loop gain and margin
* --------------------------------------------------------------------------
alter vbreak ac = 1
ac dec 20 1e3 1e10
alter vbreak ac = 0
let loopgain = -v(vmr) / v(vm_in)
let gain_db = db(loopgain)
let phase_deg = ph(loopgain) * 180 / pi
let phase_step = cph(loopgain) * 180 / pi
let above = gain_db gt 0
let position = vector(length(gain_db))
let last = vecmax(above * position)
set last = "$&last"
let pm_deg = 0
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
  let pm_deg = 180 - abs(phase_ugf)
end
let loop_dc_db = gain_db[0]

* In dropout the loop gain stays below 0 dB at every frequency, so the
* loop cannot oscillate and has no crossing to read.
if vecmax(gain_db) < 0
  let pm_deg = 180
end
print pm_deg ugf_mhz loop_dc_db

* --------------------------------------------------------------------------
*  VDDI impedance at 10 MHz
* --------------------------------------------------------------------------
alter iz ac = 1
ac lin 1 10e6 10e6
let z_vddi_ohm = mag(v(vddi))
print z_vddi_ohm
.endc
.end
