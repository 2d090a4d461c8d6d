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
by 10% and its gate capacitance doubled, and a larger Cdec does little,
as the impedance is mostly real. The pass device is now W = 300 um at
L = 0.25 um, which leaks under 0.1 nA at fast_hot, with Cc = 5 pF and
Cdec = 5 pF. With the regulator's own replica on VDDI as well, VDDI reads
318 ohm at 10 MHz at tt and carries 2.1 to 2.6 mV of each tone wherever
the loop regulates (block bench and a copy of the im3 deck, schematic).
A decoupling of 1 nF removed the tone and moved IM3 by under 0.4 dB at
tt and ff_lv_hot, so the tone is not what limits IM3.
