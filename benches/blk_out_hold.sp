* blk_out_hold.sp  out_hold and hold_sw gate block testbench
* ------------------------------------------------------------
* Run in a folder that holds corner.spice (models, .temp, vdd, vm)
* and cells.spice (the leaf netlists).
* ------------------------------------------------------------
.include corner.spice
.include cells.spice

* ------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------
vdd     vdd     0     {vdd}
vawake  awake   0     0
vheld   held    0     {vdd}

* ------------------------------------------------------------
* On-resistance: each gate carries 1 mV at a swept level
* ------------------------------------------------------------
vlevel  level   0     {vm}
vstep1  level   lift1 dc -1m
vstep2  level   lift2 dc -1m
vstep3  level   lift3 dc -1m

* series gate, awake; shunt gate, held; hold_sw, held
xser    level lift1 level awake vdd 0 out_hold
xsh     level lift2 level held vdd 0 out_hold
xhsw    lift3 level level held vdd 0 hold_sw

* ------------------------------------------------------------
* Capacitance on X and isolation in HOLD, at the corner's VM
* ------------------------------------------------------------
vmc     vmc     0     {vm}
vcx1    cx1     0     dc {vm} ac 1
xcap1   cx1 sfin1 vmc awake vdd 0 out_hold
vcx2    cx2     0     dc {vm} ac 1
xcap2   cx2 sfin2 vmc held vdd 0 out_hold
vcx3    cx3     0     dc {vm} ac 1
xcap3   cx3 cy3 vmc awake vdd 0 hold_sw

* VM ripple reaching the held out_sf input
vxq     xq      0     {vm}
vmr     vmr     0     dc {vm} ac 1
xrip    xq sfin4 vmr held vdd 0 out_hold

.control
set num_threads=1

* --- on-resistance over the level
dc vlevel 0.6 1.7 0.005
let rser = 1m/abs(i(vstep1))
let rsh = abs(v(lift2) - v(xsh.vmf))/abs(i(vstep2))
let rhsw = 1m/abs(i(vstep3))
let low = v(vmc)[0] - 0.2
let high = v(vmc)[0] + 0.2
set low = "$&low"
set high = "$&high"
meas dc rser_swing max rser from=$low to=$high
meas dc rser_grid max rser from=0.7 to=1.65
meas dc rsh_grid max rsh from=0.9 to=1.45
meas dc rhsw_grid max rhsw from=0.9 to=1.45
let hold_series_swing_kohm = rser_swing/1k
let hold_series_grid_kohm = rser_grid/1k
let hold_shunt_grid_kohm = rsh_grid/1k
let hold_sw_grid_kohm = rhsw_grid/1k
print hold_series_swing_kohm hold_series_grid_kohm hold_shunt_grid_kohm hold_sw_grid_kohm

* --- capacitance on X at 11 MHz, isolation and ripple at 10 MHz
ac lin 7 9meg 12meg
let cawake = abs(imag(i(vcx1)))/(2*pi*frequency)*1e15
let cheld = abs(imag(i(vcx2)))/(2*pi*frequency)*1e15
let chsw = abs(imag(i(vcx3)))/(2*pi*frequency)*1e15
let isolation = db(v(sfin2)/v(cx2))
let ripple = db(v(sfin4)/v(vmr))
meas ac hold_x_awake_ff find cawake at=11meg
meas ac hold_x_held_ff find cheld at=11meg
meas ac hold_sw_x_ff find chsw at=11meg
meas ac hold_isolation_db find isolation at=10meg
meas ac hold_vm_ripple_db find ripple at=10meg
.endc
.end
