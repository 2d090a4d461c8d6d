* blk_vm_replica_row: VM level and impedance of vm_replica at 10 MHz
* ==========================================================================
*  blk_vm_replica_row.sp  --  VM replica on the regulated VDDI
* ==========================================================================

* supplies
* VDDI at the level that the regulator gives at this corner.
vddi    vddi 0 {vddi}

* device under test
xdut    vm vddi 0 vm_replica

* probe
iz      0 vm dc 0 ac 1

.control
set num_threads=1
op
let vm_v = v(vm)
print vm_v

ac dec 20 1e6 1e8
let z = mag(v(vm))
meas ac vm_z10_ohm find z at=10e6
print vm_z10_ohm
.endc
.end
