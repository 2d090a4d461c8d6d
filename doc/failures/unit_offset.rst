.. ==========================================================================
..  unit_offset.rst  --  built-in offset of the unit
.. ==========================================================================

Built-in offset of the unit
===========================

In the first filter X sat 55 to 80 mV above VM. The pair drains of each
unit sat at different voltages: M1 into the mirror diode at 0.63 V VDS,
M2 under the output cascode at 0.25 V (tt, op of the tune deck). The
pairs' channel-length modulation made a current offset of about 2.4 uA a
unit, and Ga's loop moved X until that offset was cancelled. At 1.62 V
the offset took the last of the mirrors' room at the top of the swing.

Without the input-side cascode and with VM held at 1.0 V, X sat 0.10 to
0.17 V above VM at the fast and hot points, and im3 fell to -37.3 dBc at
ff, 1.98 V, -40 C (scratch im3 decks with VDDI held by an ideal source).

M1c, a cascode on the input side matched to M2c, now holds both drains at
one VDS. With the cascoded mirror the two mirror devices sit at one VDS as
well. X sits within 30 mV of VM at every grid point (tune prints
x_offset_mv).
