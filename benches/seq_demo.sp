seq_demo: wake-up sequencer through d_cosim and kit inverters

* ============================================================================
* seq_demo.sp  Sequencer co-simulation demonstration testbench
* ============================================================================

.include seq_drive.spice

.param vdd=1.8
.csparam vdd={vdd}

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}

* 10 MHz bench clock with 1 ns edges through 100 ohm
vclk   clk_src   0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk   clk_src   clk   100
cclk   clk       0     10f

vrst   rst_src   0 pwl(0 0 200n 0 201n {vdd})
rrst   rst_src   rst_n 100
crst   rst_n     0     10f

* Wake events (rising edge at the start of each step, times in ns)
*   613   first wake-up
*   3013  power-down
*   3513  second wake-up
*   6013  40 ns low pulse after READY
*   8013  40 ns low pulse after READY
*   8813  40 ns low pulse during the count
vwake  wake_src  0 pwl(0 0 613n 0 614n {vdd}
+                      3013n {vdd} 3014n 0 3513n 0 3514n {vdd}
+                      6013n {vdd} 6014n 0 6053n 0 6054n {vdd}
+                      8013n {vdd} 8014n 0 8053n 0 8054n {vdd}
+                      8813n {vdd} 8814n 0 8853n 0 8854n {vdd})
rwake  wake_src  wake  100
cwake  wake      0     10f

* ----------------------------------------------------------------------------
* Sequencer and filter pin loads
* ----------------------------------------------------------------------------

xseq clk rst_n wake pd hold ready vdd 0 seq_drive

cpd    pd    0 30f
chold  hold  0 30f
cready ready 0 10f

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(clk) v(wake) v(pd) v(hold) v(ready)
tran 0.5n 11u

let half = vdd/2
let low  = 0.1*vdd
let high = 0.9*vdd

* Levels after reset
meas tran pd_reset    find v(pd)    at=500n
meas tran hold_reset  find v(hold)  at=500n
meas tran ready_reset find v(ready) at=500n

* First wake-up
meas tran wake1_up    when v(wake)=$&half  rise=1 td=600n
meas tran pd1_fall    when v(pd)=$&half    fall=1 td=600n
meas tran hold1_fall  when v(hold)=$&half  fall=1 td=600n
meas tran ready1_rise when v(ready)=$&half rise=1 td=600n

* Power-down
meas tran wake1_down  when v(wake)=$&half  fall=1 td=3u
meas tran pd1_rise    when v(pd)=$&half    rise=1 td=3u
meas tran hold1_rise  when v(hold)=$&half  rise=1 td=3u
meas tran ready1_fall when v(ready)=$&half fall=1 td=3u
meas tran pd_rise_time trig v(pd) val=$&low rise=1 td=3u targ v(pd) val=$&high rise=1 td=3u

* Second wake-up
meas tran wake2_up    when v(wake)=$&half  rise=1 td=3.5u
meas tran pd2_fall    when v(pd)=$&half    fall=1 td=3.5u
meas tran hold2_fall  when v(hold)=$&half  fall=1 td=3.5u
meas tran pd_fall_time trig v(pd) val=$&high fall=1 td=3.5u targ v(pd) val=$&low fall=1 td=3.5u

* Short pulse after READY
meas tran wake3_down  when v(wake)=$&half  fall=1 td=6u
meas tran wake3_up    when v(wake)=$&half  rise=1 td=6u
meas tran pd3_rise    when v(pd)=$&half    rise=1 td=6u
meas tran hold3_rise  when v(hold)=$&half  rise=1 td=6u
meas tran pd3_fall    when v(pd)=$&half    fall=1 td=6u
meas tran hold3_fall  when v(hold)=$&half  fall=1 td=6u

* Short pulse during the count
meas tran wake5_down  when v(wake)=$&half  fall=1 td=8.8u
meas tran pd5_rise    when v(pd)=$&half    rise=1 td=8.8u
meas tran pd5_fall    when v(pd)=$&half    fall=1 td=8.8u
meas tran hold5_fall  when v(hold)=$&half  fall=1 td=8u

let pd_reset_v             = pd_reset
let hold_reset_v           = hold_reset
let ready_reset_v          = ready_reset
let wake1_pd_release_ns    = 1e9*(pd1_fall - wake1_up)
let wake1_hold_settle_ns   = 1e9*(hold1_fall - pd1_fall)
let wake1_ready_skew_ns    = 1e9*(ready1_rise - hold1_fall)
let sleep_pd_assert_ns     = 1e9*(pd1_rise - wake1_down)
let sleep_hold_assert_ns   = 1e9*(hold1_rise - wake1_down)
let sleep_ready_drop_ns    = 1e9*(ready1_fall - wake1_down)
let pd_rise_time_ps        = 1e12*pd_rise_time
let pd_fall_time_ps        = 1e12*pd_fall_time
let wake2_pd_release_ns    = 1e9*(pd2_fall - wake2_up)
let wake2_hold_settle_ns   = 1e9*(hold2_fall - pd2_fall)
let pulse_pd_assert_ns     = 1e9*(pd3_rise - wake3_down)
let pulse_hold_assert_ns   = 1e9*(hold3_rise - wake3_down)
let pulse_pd_release_ns    = 1e9*(pd3_fall - wake3_up)
let pulse_hold_settle_ns   = 1e9*(hold3_fall - pd3_fall)
let restart_pd_assert_ns   = 1e9*(pd5_rise - wake5_down)
let restart_hold_settle_ns = 1e9*(hold5_fall - pd5_fall)

echo "pd_reset_v = $&pd_reset_v"
echo "hold_reset_v = $&hold_reset_v"
echo "ready_reset_v = $&ready_reset_v"
echo "wake1_pd_release_ns = $&wake1_pd_release_ns"
echo "wake1_hold_settle_ns = $&wake1_hold_settle_ns"
echo "wake1_ready_skew_ns = $&wake1_ready_skew_ns"
echo "sleep_pd_assert_ns = $&sleep_pd_assert_ns"
echo "sleep_hold_assert_ns = $&sleep_hold_assert_ns"
echo "sleep_ready_drop_ns = $&sleep_ready_drop_ns"
echo "pd_rise_time_ps = $&pd_rise_time_ps"
echo "pd_fall_time_ps = $&pd_fall_time_ps"
echo "wake2_pd_release_ns = $&wake2_pd_release_ns"
echo "wake2_hold_settle_ns = $&wake2_hold_settle_ns"
echo "pulse_pd_assert_ns = $&pulse_pd_assert_ns"
echo "pulse_hold_assert_ns = $&pulse_hold_assert_ns"
echo "pulse_pd_release_ns = $&pulse_pd_release_ns"
echo "pulse_hold_settle_ns = $&pulse_hold_settle_ns"
echo "restart_pd_assert_ns = $&restart_pd_assert_ns"
echo "restart_hold_settle_ns = $&restart_hold_settle_ns"
.endc

.end
