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
L = 1 um, 6.6 uA tail) compares the second replica with the reference and
drives the pass gate. A 5 pF MIM capacitor from the gate to VDDI splits
the poles. The loop crosses over near 1.4 MHz, and above that the gate
follows VDDI, so the pass device loads VDDI like a diode of about its gm
(2.75 mS at tt) against the amplifiers' signal current. VDDI has
5 pF of its own decoupling.

The reference is a current-mode bandgap. An lvt amplifier (W = 20 um,
L = 2 um) holds the emitters of two pnps and of sixteen pnps behind R1
(12.9 kohm) equal, and each branch carries dVBE / R1 plus VBE / Rx
(131 kohm). A copy of that current into R3 (94 kohm) gives a reference
flat to within 3 mV from -40 to 85 C. Rv (387 kohm) from VDD adds 0.2 V
per volt of VDD, so VM is about 1.02 V at 1.62 V, where the top of the
swing at X needs room, and 1.09 V at 1.98 V, where the inverters need
current for their speed. Every level is a resistor ratio, so it holds at
either resistor corner. A start-up device pulls the core mirror on until
EA, the emitter node of the two-unit pnp, reaches VBE. No current of the
reference depends on IREF.

When VDD is too low for the target, which happens at ss, -40 C and
1.62 V, the amplifier drives the gate to about 0.3 V and the pass device
sits fully on. VDDI is then 1.615 V and VM 0.973 V.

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

Every figure below comes from ``signoff sim`` with a copy of
signoff/hpf.toml that adds five corners (doc/crossings.rst), on the
schematic netlists, with today's transconductors as the load. The loop
figures are from benches/blk_vddi_reg.sp at the 4 MHz setting (75 uA);
the 1 MHz setting (11 uA) differs by under 0.4 degrees, and
benches/stability.sp reads the same margins. The tone is the 10 MHz
component on VDDI in a copy of benches/im3.sp that also writes VDDI.

The table lists the regulated levels, the loop and the tone.

.. list-table::
   :header-rows: 1

   * - corner
     - VM (V)
     - VDDI (V)
     - reference (V)
     - margin (deg)
     - crossover (MHz)
     - VM settled (us)
     - VDDI tone (mV)
   * - tt
     - 1.050
     - 1.510
     - 1.048
     - 84.7
     - 1.34
     - 1.35
     - 2.13
   * - slow_cold
     - 0.973
     - 1.615
     - 1.011
     - dropout
     -
     - 1.86
     - 0.23
   * - fast_hot
     - 1.086
     - 1.373
     - 1.084
     - 84.9
     - 1.42
     - 1.19
     - 2.38
   * - ff_lv_hot
     - 1.017
     - 1.287
     - 1.014
     - 84.5
     - 1.33
     - 1.28
     - 2.57
   * - ff_cold
     - 1.085
     - 1.606
     - 1.084
     - 84.8
     - 2.15
     - 1.12
     - 1.60
   * - ss_hot
     - 1.011
     - 1.431
     - 1.009
     - 84.7
     - 0.87
     - 1.71
     - 2.57
   * - ss_cold_plow
     - 0.973
     - 1.615
     - 1.010
     - dropout
     -
     - 1.53
     - 0.29
   * - ff_hot_phigh
     - 1.086
     - 1.373
     - 1.084
     - 86.2
     - 0.90
     - 1.22
     - 1.75

In dropout the loop gain is -37 dB at 1 kHz and falls from there, so the
loop has no crossing. Start-up is counted from the start of the 1 us VDD
ramp to VM within 1% of its final value. VM is the same at both
settings, as no current of the regulator comes from IREF.

The regulator draws 39 uA of its own at tt in the transient of the block
bench, and its replica about 23 uA more through VDDI (operating point),
about 0.11 mW together. The inverters draw less at the lower VM, so the
section's power at tt rose by 0.04 mW, to 2.84 mW in the power bench.
In power-down the regulator's share of the supply current is 0.030 uA
at fast_hot, and the pd bench reads 0.70 uA for the whole filter.

Over the 16 mismatch samples at tt, VM lies between 1.014 and 1.081 V
with a deviation of 17 mV (operating points of the im3 samples).
