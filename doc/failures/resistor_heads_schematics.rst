.. ==========================================================================
..  resistor_heads_schematics.rst  --  drawn resistor chains above their schematics
.. ==========================================================================

Drawn resistor chains above their schematics
============================================

Three resistors are drawn as straight units in series while their
schematics held one bar of the whole length: Rf of bias (13 units of
17 um, W = 0.69 um), R2 of out_sf (2 units of 9 um, W = 1.41 um) and Rf
of out_hold (8 units of 25 um, W = 0.69 um). LVS merges series units, so
it matched, but the kit's res_high_po model gives every instance the
resistance of its own two heads. At tt the drawn chains read 110.9,
4.70 and 98.4 kohm against the bars' 104.6, 4.42 and 94.7 kohm, 6.0, 6.3
and 3.9 % higher (the kit model, evaluated in ngspice at tt). It is the
error of the regulator's resistors (Reference low from the resistor
units' heads), met again in cells drawn beside it.

Rf of bias sets NBF from VDD, so the extracted bias gives about 6 % less
NBF current (8.9 against 9.4 uA at tt) to the buffers and out_sf. The
block rows did not show it, because blk_signal feeds NBF from an ideal
source.

Every filter bench simulates the extracted cells, so every row of
signoff/hpf.toml and every point of ``make crossings`` on commit b5e25e1
ran with the drawn values. Every row held at every point where it was
measured (doc/crossings.rst), so the drawn values are kept, and the three
schematics now hold the same units as the layouts, with the new values in
their notes.
