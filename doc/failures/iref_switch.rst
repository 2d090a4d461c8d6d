.. ==========================================================================
..  iref_switch.rst  --  IREF series switch starved when slow and cold
.. ==========================================================================

IREF series switch starved when slow and cold
=============================================

At slow_cold the tuning search ran IREF to its 400 uA bound and the cutoff
stopped at 2.69 MHz. An operating point at 100 uA showed the IREF pin at
1.51 V and each tail at 53 uA. The series nfet_01v8 switch (W = 10 um)
has its source at the diode's VGS of 0.72 V, so with its gate at 1.62 V
and the body effect it ran in saturation and limited the current.

The switch is now W = 40 um, and the search reaches 4 MHz at slow_cold with
110 uA (tune, slow_cold, schematic). Its leakage in power-down stays in
the nA range.
