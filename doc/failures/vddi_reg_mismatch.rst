.. ==========================================================================
..  vddi_reg_mismatch.rst  --  VM spread by mismatch in the reference
.. ==========================================================================

VM spread by mismatch in the reference
======================================

The first sign-off run with the regulator met im3_mismatch at tt with
-44.7 dBc in sample 11, against -48.4 dBc before. Operating points of the
16 samples showed VM from 0.983 to 1.077 V, a deviation of 32 mV, almost
all of it in the reference. The offset of the core amplifier reaches the
reference with a gain of R3 || Rv over R1, about 5.6, and the core
amplifier was a pair of W = 4, L = 1. A 2% error between the core mirror
and its output copy is 20 mV of reference on its own.

Single changes over the same 16 samples (operating points, tt) gave
these deviations: the core amplifier at W = 20, L = 2 with loads of
W = 6, L = 4, 17 mV; with the core mirror at W = 48, L = 8 as well,
12.5 mV; twice the pnps, 31 mV alone and 10.6 mV with both. A larger
error amplifier did not help.

The long core mirror put about 10 pF on PG, which the core amplifier
slews with under 1 uA. The sign-off run with it read start-up in 3.9 us
at tt and 4.2 us at fast_hot, function missed at tt (34.6 dB) and
fast_hot (26.9 dB), and at slow_cold some steps of the tuning search
found an operating point with the filter dead, so fc_4mhz missed at
4.18 MHz. The mirror is back at W = 24, L = 2, and the cell keeps the
larger core amplifier and twice the pnps. VM now spreads with a
deviation of 17 mV (1.014 to 1.081 V over the 16 samples).
