* blk_out_hold_row: out_hold feedthrough from X to SFIN in hold
* ==========================================================================
*  blk_out_hold_row.sp  --  out_hold isolation and loss, sign-off deck
* ==========================================================================
.param vm = 1.0

* --------------------------------------------------------------------------
*  Fixture
* --------------------------------------------------------------------------
vdd     vdd     0     {vdd}
vheld   held    0     {vdd}
vawake  awake   0     0
vmr     vmr     0     {vm}

* X driven straight, so the ratio is the gate's own
vx1     x1      0     dc {vm} ac 1
vx2     x2      0     dc {vm} ac 1

* --------------------------------------------------------------------------
*  Devices under test, held and awake
* --------------------------------------------------------------------------
* SFIN carries out_sf's input: C6 through R2, and its wiring.
xheld   x1 sfin1 vmr held vdd 0 out_hold
cin1    sfin1 0 0.17p
xawake  x2 sfin2 vmr awake vdd 0 out_hold
cin2    sfin2 0 0.17p

.control
set num_threads=1
save v(x1) v(sfin1) v(x2) v(sfin2)
ac lin 3 9meg 11meg
let feed = db(v(sfin1)/v(x1))
let loss = db(v(sfin2)/v(x2))
meas ac hold_feedthrough_db find feed at=10meg
meas ac hold_track_loss_db find loss at=10meg
.endc
.end
