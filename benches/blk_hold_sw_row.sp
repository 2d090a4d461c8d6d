* blk_hold_sw_row: hold_sw on-resistance from X and Y to VMH in hold
* ==========================================================================
*  blk_hold_sw_row.sp  --  hold_sw on-resistance, sign-off deck
* ==========================================================================
* Each switch carries 1 mV while VMH is swept over 0.8 to 1.2 V, the
* range of VM over the corners and the grid.

* --------------------------------------------------------------------------
*  Fixture
* --------------------------------------------------------------------------
vdd     vdd     0     {vdd}
vheld   held    0     {vdd}
vlevel  level   0     1.0
vstepx  level   liftx dc -1m
vstepy  level   lifty dc -1m

* --------------------------------------------------------------------------
*  Device under test
* --------------------------------------------------------------------------
xdut    liftx lifty level held vdd 0 hold_sw

.control
set num_threads=1
save i(vstepx) i(vstepy)
dc vlevel 0.8 1.2 0.01
let rx = 1m/abs(i(vstepx))
let ry = 1m/abs(i(vstepy))
meas dc rx_max max rx
meas dc ry_max max ry
let hold_sw_ron_ohm = rx_max
if ry_max > rx_max
  let hold_sw_ron_ohm = ry_max
end
let hold_sw_ron_spread_pct = abs(rx_max - ry_max) / hold_sw_ron_ohm * 100
print hold_sw_ron_ohm hold_sw_ron_spread_pct
.endc
.end
