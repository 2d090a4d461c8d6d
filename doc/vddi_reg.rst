.. ==========================================================================
..  vddi_reg.rst  --  VDDI regulator datasheet
.. ==========================================================================

VDDI regulator
==============

1. Design
---------

vddi_reg supplies VDDI, the supply of the six inverter amplifiers and of
the VM replica, and sets it so that the output of a second replica, which
only the regulator reads, meets a reference. Both replicas are the same
cell on the same VDDI, so VM follows. VM is the inverters' switching
point, so holding it fixes the signal ground of the whole section against
the pfet threshold, which moved it from 0.94 to 1.43 V over the corners
behind the old header and drop resistor. The second replica keeps the
signal that the pair gates and the hold switches put on VM out of the
loop, which would otherwise copy it onto VDDI.

The pass device is a pfet_01v8 of W = 300 um, L = 0.25 um from VDD to
VDDI. A five-transistor error amplifier with an nfet pair (W = 10 um,
L = 1 um, 15 uA tail) compares the second replica with the reference and
drives the pass gate. A 5 pF MIM capacitor from the gate to VDDI splits
the poles. The loop crosses over near 1.4 MHz, and above that the gate
follows VDDI, so the pass device loads VDDI like a diode of about its gm
(2.5 mS at fast_hot) against the amplifiers' signal current. VDDI has
5 pF of its own decoupling.

The reference is a current-mode bandgap. An lvt amplifier (W = 20 um,
L = 2 um) holds the emitters of two pnps and of sixteen pnps behind R1
(12.9 kohm) equal, and each branch carries dVBE / R1 plus VBE / Rx
(131 kohm). A copy of that current into R3 (94 kohm) gives a reference
flat to within 4 mV from -40 to 85 C. Rv (387 kohm) from VDD adds 0.2 V
per volt of VDD, so VM is about 1.02 V at 1.62 V, where the top of the
swing at X needs room, and 1.09 V at 1.98 V, where the inverters need
current for their speed.
Every level is a resistor ratio, so it holds at either resistor corner.
A start-up device pulls the core mirror on until the single emitter
reaches VBE. No current of the reference depends on IREF.

When VDD is too low for the target, which happens at ss, -40 C and
1.62 V, the amplifier drives the gate to about 0.3 V and the pass device
sits fully on. VDDI is then 1.616 V and VM 0.973 V.

PD turns everything off. The pass gate and the core mirror gate are
pulled to VDD, the tail bias and the start-up node to VSS, and Rv is
opened.

2. Ports
--------

The cell has the ports below.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - vm
     - output of the regulator's own vm_replica, the error amplifier's
       input (draws no current)
   * - vddi
     - regulated supply of the inverter amplifiers and the replica
   * - pd
     - power-down, active high
   * - vdd
     - supply
   * - vss
     - ground

3. Results
----------

Every figure below comes from ``signoff sim build/crossings/hpf.toml``
with benches/blk_vddi_reg.sp, benches/stability.sp and a copy of
benches/im3.sp that also writes VDDI, on the schematic netlists, with
today's transconductors as the load. Margins are at the 4 MHz setting
(75 uA), and the 1 MHz setting (11 uA) differs by under 1 degree.

The table lists the regulated levels and the loop.

.. list-table::
   :header-rows: 1

   * - corner
     - VM (V)
     - VDDI (V)
     - reference (V)
     - margin (deg)
     - crossover (MHz)
     - VM settled (us)
   * - tt
     - 1.052
     - 1.511
     - 1.049
     - 84.4
     - 1.35
     - 1.47
   * - slow_cold
     - 0.973
     - 1.616
     - 1.008
     - dropout
     -
     - 1.90
   * - fast_hot
     - 1.090
     - 1.378
     - 1.087
     - 84.7
     - 1.43
     - 1.20
   * - ff_lv_hot
     - 1.016
     - 1.285
     - 1.013
     - 84.1
     - 1.33
     - 1.25
   * - ff_cold
     - 1.087
     - 1.608
     - 1.085
     - 84.5
     - 2.16
     - 1.21
   * - ss_hot
     - 1.012
     - 1.432
     - 1.009
     - 84.3
     - 0.88
     - 1.75
   * - ss_cold_plow
     - 0.973
     - 1.616
     - 1.007
     - dropout
     -
     - 1.55
   * - ff_hot_phigh
     - 1.090
     - 1.378
     - 1.087
     - 86.0
     - 0.91
     - 1.24

In dropout the loop gain is -38 dB at 1 kHz and falls from there, so the
loop has no crossing. Start-up is counted from the start of the 1 us VDD
ramp to VM within 1% of its final value.

The regulator draws 36 uA of its own at tt (65 uW). In power-down its
share of the supply current is 0.029 uA at fast_hot, and the whole
section with HOLD asserted draws 0.65 uA there.
