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

Widening the switch to W = 40 um moved the limit to about 100 uA. Once
VDDI was lowered for fast_hot (see the note on signal ground at fast_hot),
the cutoff at slow_cold stopped at 3.94 MHz again, with the pin at 1.37 V.
The switch is now an nfet_01v8_lvt of W = 40 um, and the search reaches
4.00 MHz at slow_cold with 115 uA (tune, slow_cold, schematic). The pd
bench reads 0.71 uA at fast_hot with it.
