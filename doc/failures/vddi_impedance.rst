.. ==========================================================================
..  vddi_impedance.rst  --  VDDI carrying more of the tones than before
.. ==========================================================================

VDDI carrying more of the tones than the drop resistor did
==========================================================

The first regulator had a 1.8 pF Miller capacitor and the 1.8 pF
decoupling of the old VDDI. In a plain ngspice run of the two-tone
stimulus at tt, with the old and the new section side by side, VDDI
carried 2.97 mV of the 10 MHz tone against 2.43 mV through the 410 ohm
resistor. The loop crosses over near 2 MHz, so at 10 MHz VDDI sees the
pass device through Cc, the inverters' own 0.5 mS and Cdec. The pass
device runs at 160 uA with gm/ID near 14, and the gate follows VDDI only
by Cc / (Cc + Cgs), so it gives about 1.7 mS and VDDI read 426 ohm.

A pass device of twice the width did not help (434 ohm), as its gm rose
by 10% and its gate capacitance doubled. Cc is now 3.2 pF and Cdec 5 pF,
which brings VDDI to 408 ohm at tt and keeps the crossover at 2 MHz with
81 degrees of margin (loop break at the amplifier's input, schematic).
A decoupling of 1 nF removed the tone and left IM3 unchanged at tt and
ff_lv_hot, so the tone is not what limits IM3.
