.. ==========================================================================
..  vddi_reg_resistor_heads.rst  --  reference low from the resistor heads
.. ==========================================================================

Reference low from the resistor units' heads
============================================

The first drawn regulator split each bandgap resistor into straight units
of its schematic length, 14 units of 19.855 um for Rxa and Rxb, 10 of
19.85 um for R3, 42 of 19.525 um for Rv and 4 of 13.75 um for R1. It
matched the schematic in LVS, where the series units merge to the same
total length. Its extracted netlist read the reference 6.0 mV low at tt
(1.0422 V against 1.0482 V), 4.8 mV low at slow_cold and 7.0 mV low at
fast_hot, and VM 6.3 mV low at tt (``signoff sim signoff/blk_vddi_reg.toml
blk_vddi_reg_row``).

The kit's res_high_po model gives every instance the resistance of its
two contact heads, 0.51 kohm at W = 0.69 um and 0.28 kohm at W = 1.41 um,
besides that of its body. A chain of N units carries N pairs of heads
where the single bar of the schematic carried one, so Rxa, Rxb, R3 and
Rv rose by 5 % and R1 by 6.5 %. The PTAT share of the branch current,
dVBE / R1, fell against the VBE / Rx share, and the reference with it.
The drawn array is what the silicon will have, so the schematic was the
view in error.

The schematic now holds the same units as the array, and each unit is
shortened so that its resistor keeps its value with the heads counted:
units of 18.85 um for Rxa and Rxb, 18.87 um for R3, 18.465 um for Rv and
12.845 um for R1. The extracted cell then reads 1.0486 V and the schematic
1.0484 V at tt, and VM is within 0.3 mV of the single-bar schematic at all
three corners.
