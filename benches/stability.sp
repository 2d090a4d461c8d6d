* stability: loop gain of the amplifiers, buffers, regulator and reference by double injection
* ==========================================================================
*  stability.sp  --  phase margin of every feedback amplifier
* ==========================================================================
.param iref=75u

.include ../spice/hpf.spice
.include ../build/spice/sections.spice

* The open views of gm_lin and vddi_reg are cut from their extractions
* (mk/sections.py), with the wiring of each joint on the amplifier's side.

* --------------------------------------------------------------------------
*  Fixture
* --------------------------------------------------------------------------
* supplies
* The load section has its own supply so that VDD carries only the DUT.
vdd     vdd  0 {vdd}
vddl    vddl 0 {vdd}

* controls
vpd     pd   0 0
vhold   hold 0 0

* reference current
* 75 uA lies near the 4 MHz setting and 11 uA near the 1 MHz one (90 and
* 14 uA at tt); the loops hardly depend on the tail current between them.
iset    pg 0 {iref}
xpd     pg    pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpo     iref  pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpol    irefl pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32

* source
* The previous stage drives IN through 50 ohm.
vsrc    src 0 dc 0.9
rsrc    src in 50

* --------------------------------------------------------------------------
*  Device under test
* --------------------------------------------------------------------------
* The section with every amplifier, buffer and regulator loop opened, so
* each one sees the loads and bias of the real section (hpf_open, made
* from hpf.spice by mk/sections.py).
xdut    in out iref pd hold vdd 0 vdd vm vmr vm_reg vddi ba ba_fb bb bb_fb bc bc_fb
+       ga1_sum ga1_gate gac_sum gac_gate gb1_sum gb1_gate gbc_sum gbc_gate
+       gc1_sum gc1_gate gcc_sum gcc_gate os_sense os_gate ref_ret ref_fwd hpf_open

* load
xload   out outl irefl pd hold vddl 0 hpf
cl      outl 0 0.5p

* --------------------------------------------------------------------------
*  Loop breaks
* --------------------------------------------------------------------------
* Each break holds a series voltage source from the return side to the
* forward side and a shunt current source into the return side, both at
* zero until the control block drives one of them.
vi_ga1  ga1_gate ga1_sum dc 0 ac 0
ii_ga1  0 ga1_sum dc 0 ac 0
vi_gac  gac_gate gac_sum dc 0 ac 0
ii_gac  0 gac_sum dc 0 ac 0
vi_gb1  gb1_gate gb1_sum dc 0 ac 0
ii_gb1  0 gb1_sum dc 0 ac 0
vi_gbc  gbc_gate gbc_sum dc 0 ac 0
ii_gbc  0 gbc_sum dc 0 ac 0
vi_gc1  gc1_gate gc1_sum dc 0 ac 0
ii_gc1  0 gc1_sum dc 0 ac 0
vi_gcc  gcc_gate gcc_sum dc 0 ac 0
ii_gcc  0 gcc_sum dc 0 ac 0

vi_ba   ba_fb ba dc 0 ac 0
ii_ba   0 ba dc 0 ac 0
vi_bb   bb_fb bb dc 0 ac 0
ii_bb   0 bb dc 0 ac 0
vi_bc   bc_fb bc dc 0 ac 0
ii_bc   0 bc dc 0 ac 0

vi_os   os_gate os_sense dc 0 ac 0
ii_os   0 os_sense dc 0 ac 0

* The reference's core loop opens between its amplifier's output and the
* gates of the core mirror.
vi_ref  ref_fwd ref_ret dc 0 ac 0
ii_ref  0 ref_ret dc 0 ac 0

* The regulator loop opens between its replica and the error amplifier's input.
vi_reg  vm_reg vmr dc 0 ac 0
ii_reg  0 vmr dc 0 ac 0

.control
set num_threads=1

* Loop k is opened between forward node fwds[k] and return node rets[k].
* Kinds: 1 inv_amp_1, 2 inv_amp_c, 3 buf, 4 out_sf, 5 vddi_reg, 6 its reference.
set loops = ( ga1 gac gb1 gbc gc1 gcc ba bb bc os reg ref )
set fwds  = ( ga1_gate gac_gate gb1_gate gbc_gate gc1_gate gcc_gate ba_fb bb_fb bc_fb os_gate vm_reg ref_fwd )
set rets  = ( ga1_sum gac_sum gb1_sum gbc_sum gc1_sum gcc_sum ba bb bc os_sense vmr ref_ret )
set kinds = ( 1 2 1 2 1 2 3 3 3 4 5 6 )
let pm_least = vector(6) * 0 + 1000
let ugf_least = vector(6) * 0

foreach setting 75u 11u
  alterparam iref = $setting
  reset

  let index = 0
  repeat 12
    let index = index + 1
    set index = "$&index"
    set loop = $loops[$index]
    set fwd = $fwds[$index]
    set ret = $rets[$index]
    set kind = $kinds[$index]

    * The regulator's loops cross over near 1 MHz, so their sweeps start lower.
    set fstart = 1e5
    if $kind > 4
      set fstart = 1e2
    end

    * voltage injection
    alter vi_$loop ac = 1
    alter ii_$loop ac = 0
    ac dec 20 $fstart 1e10
    let tv = -v($ret) / v($fwd)
    set first = $curplot

    * current injection
    alter vi_$loop ac = 0
    alter ii_$loop ac = 1
    ac dec 20 $fstart 1e10
    alter ii_$loop ac = 0
    let iforward = -i(vi_$loop)
    let ti = (1 - iforward) / iforward
    let tv = {$first}.tv

    * loop gain and margin at the last unity crossing
    * The section's own loops pass through every break and set the
    * loop gain below about 30 MHz, so the margin is taken at the last
    * crossing and the phase is read wrapped to +-180 degrees.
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

    * In dropout the regulator's loop gain stays below 0 dB at every
    * frequency, so the loop cannot oscillate and has no crossing to read.
    if $kind = 5
      if vecmax(gain_db) < 0
        let pm = 180
        echo "loop $loop, iref $setting: below 0 dB at every frequency, dropout"
      end
    end
    set pm_now = "$&pm"
    set ugf_now = "$&ugf_mhz"
    echo "loop $loop, iref $setting: margin $pm_now deg at $ugf_now MHz"

    setplot const
    if $pm_now < pm_least[$kind - 1]
      let pm_least[$kind - 1] = $pm_now
      let ugf_least[$kind - 1] = $ugf_now
    end
    destroy all
  end
end

* figures
let pm_inv_amp_1_deg = pm_least[0]
let pm_inv_amp_c_deg = pm_least[1]
let pm_buf_deg = pm_least[2]
let pm_out_sf_deg = pm_least[3]
let pm_vddi_reg_deg = pm_least[4]
let pm_vddi_ref_deg = pm_least[5]
let pm_min_deg = vecmin(pm_least)
let ugf_inv_amp_1_mhz = ugf_least[0]
let ugf_inv_amp_c_mhz = ugf_least[1]
let ugf_buf_mhz = ugf_least[2]
let ugf_out_sf_mhz = ugf_least[3]
let ugf_vddi_reg_mhz = ugf_least[4]
let ugf_vddi_ref_mhz = ugf_least[5]
print pm_inv_amp_1_deg
print ugf_inv_amp_1_mhz
print pm_inv_amp_c_deg
print ugf_inv_amp_c_mhz
print pm_buf_deg
print ugf_buf_mhz
print pm_out_sf_deg
print ugf_out_sf_mhz
print pm_vddi_reg_deg
print ugf_vddi_reg_mhz
print pm_vddi_ref_deg
print ugf_vddi_ref_mhz
print pm_min_deg
.endc
.end
