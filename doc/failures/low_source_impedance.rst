.. ==========================================================================
..  low_source_impedance.rst  --  4 MHz passband from a low-impedance source
.. ==========================================================================

4 MHz passband from a low-impedance source
==========================================

Driven from a source of 1 mohm in place of 50 ohm, the 4 MHz passband
gain misses its 0.5 dB row at four points at 85 C. The figures below
come from the tune bench (``signoff sim`` at each point, with the crossing
grid's configuration and one more point at tt, 1.62 V, 85 C, in a copy
of commit f2d26cc with the bench's source resistor at 1 mohm), every leaf
extracted. The 50 ohm figures are those of ``make crossings`` on commit
b5e25e1 (doc/crossings.rst).

=================================  ===========  ==========
point                              1 mohm (dB)  50 ohm (dB)
=================================  ===========  ==========
ss, 1.62 V, 85 C                   +0.598       +0.492
tt, 1.62 V, 85 C                   +0.536       not run
ff, 1.98 V, 85 C, passives high    +0.538       +0.430
ss, 1.98 V, 85 C                   +0.530       +0.422
fast_hot                           +0.469       +0.377
=================================  ===========  ==========

The 1 MHz gains and both peaks held their rows at these points.

Cause. R1 cancels Gc's delay on X with the positive capacitance
(R1 + Rs) C1 Gc, so the source resistance Rs is a quarter of the
correction. Without it the 4 MHz passband rises by about 0.1 dB, and the
points that had the least room at 50 ohm go over. A second section
driven from the first one's OUT sees such a source.

Fix. None is made. The specification's source is 50 ohm, and the rows
hold there. A longer R1 would, by the estimate in doc/crossings.rst,
section 3 (not simulated), take the 1 MHz passband gain below its row at
ff, 1.62 V, -40 C, so room at both settings needs less capacitance on X
(signoff/pending, low_source_impedance).
