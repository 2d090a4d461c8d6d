* blk_buf_row: buf gain at 10 MHz into a gm_lin input
* ==========================================================================
*  blk_buf_row.sp  --  buf small-signal gain, sign-off deck
* ==========================================================================
* VM is held at the 1.0 V that the regulator aims at, and NBF comes from
* a 10 uA diode as the bias cell makes it.
.param vm = 1.0

* --------------------------------------------------------------------------
*  Fixture
* --------------------------------------------------------------------------
vdd     vdd     0     {vdd}
vbias   vbias   0     {vdd}
ibias   vbias   nbf   10u
xdiode  nbf nbf 0 0   sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* X at the 4 MHz setting, 4 kohm
vsrc    src     0     dc {vm} ac 1
rsrc    src     in    4k

* --------------------------------------------------------------------------
*  Device under test and its load
* --------------------------------------------------------------------------
xdut    in out out nbf vdd 0 buf

* two gm_lin input resistors in parallel to VM, and their wiring
xrload1 out vml 0 sky130_fd_pr__res_high_po W=1.41 L=86 mult=1 m=1
xrload2 out vml 0 sky130_fd_pr__res_high_po W=1.41 L=86 mult=1 m=1
cload   out 0   50f
vml     vml 0   {vm}

.control
set num_threads=1
save v(in) v(out)
ac dec 20 1meg 100meg
let gain = mag(v(out)/v(in))
meas ac buf_gain_10mhz find gain at=10meg
meas ac buf_gain_1mhz find gain at=1meg
.endc
.end
