.. ==========================================================================
..  amp_ratio_count.rst  --  tap ratio off by the amplifiers' loading
.. ==========================================================================

Tap ratio set by the wrong resistor count
=========================================

The first amplifiers used 22-unit input strings, a 22-unit feedback string
in inv_amp_1 and a 28-unit one in inv_amp_c, with taps at 11 and 14 units.
The ratio bench read +1.6% at tt, +3.4% at slow_cold and +1.0% at
fast_hot against cbrt(2), so slow_cold failed the 2% limit.

The cause was the finite loaded gain of the inverters. The nominal 14/11
was already 1% high, and the lighter load of the longer feedback string
raises the -cbrt(2) amplifier's loop gain more than the other's, most of all
when slow and cold.

The strings are now 8 input units, 4 + 4 feedback units and 5 + 5 feedback
units of 5.1 kohm. The nominal 10/8 sits 0.8% under cbrt(2), which centres
the three corners at -0.25%, +1.5% and -0.8% (ratio bench,
``signoff sim signoff/hpf.toml ratio``, schematic).
