* blk_out_sf_row: out_sf gain at 10 MHz into the next section
* ==========================================================================
*  blk_out_sf_row.sp  --  out_sf small-signal gain, sign-off deck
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

* SFIN from X through the series gate, 4 kohm
vsrc    src     0     dc {vm} ac 1
rsrc    src     in    4k

* --------------------------------------------------------------------------
*  Device under test, loop closed at SENSE and GATE
* --------------------------------------------------------------------------
xdut    in out nbf vdd 0 sense sense out_sf

* next section at the 4 MHz setting: input MIM, damping gm, gyrator, X
xcn     out xn sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
rn      xn  vml 4k
ln      xn  vml 175u
cxn     xn  0   0.13p
vml     vml 0   {vm}

.control
set num_threads=1
save v(in) v(out)
ac dec 20 1meg 100meg
let gain = mag(v(out)/v(in))
meas ac sf_gain_10mhz find gain at=10meg
meas ac sf_gain_1p4mhz find gain at=1.4meg
.endc
.end
