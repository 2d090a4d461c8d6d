.. ==========================================================================
..  amp_ratio_strings.rst  --  tap ratio off at passives low and cold
.. ==========================================================================

Tap ratio off at passives low and cold
======================================

With 8-unit input strings in both amplifiers and feedback strings of
4 + 4 units (gain -1) and 5 + 5 units (gain -10/8), the ratio bench read
+2.74% at ss, 1.62 V, -40 C with the passives low, against the 2% limit
(ratio bench, schematic, crossing grid). The two amplifiers drove
feedback strings of different length, so their outputs were loaded
differently and their open-loop gains differed. The closed-loop error of
each amplifier is about (1 + gain)/A, and at that point the inverters'
open-loop gain A is at its lowest, so the difference between the two
errors reached the tap ratio.

Both amplifiers now have 9 + 9 unit feedback strings and therefore equal
loads and equal A. The gain is set by the input strings alone, 18 units
in inv_amp_1 and 14 in inv_amp_c. The ratio 18/14 is 2% over cbrt(2),
which cancels the larger closed-loop error of the amplifier with the
larger gain at typical. The planted fault aux_gain_1 was rebuilt for the
new strings, with inv_amp_c given 18 input units.
