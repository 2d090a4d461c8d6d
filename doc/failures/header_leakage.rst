.. ==========================================================================
..  header_leakage.rst  --  power-down current of the VDDI header
.. ==========================================================================

Short-channel header leakage in power-down
==========================================

The first pd run at fast_hot read 4.7 uA against the 2 uA limit. An
operating point with PD high showed 3.7 uA through the VDDI header, a
pfet_01v8 of W = 200 um at L = 0.15 um, and about 50 nA through each small
inverter pfet at L = 0.15 um.

At ff and 85 C the kit's L = 0.15 um pfet leaks about 9 uA for 200 um with
its gate at VDD, while L = 0.35 um leaks a few pA. The header and the local
inverters now use L = 0.35 um. The header drops 17 mV at 0.55 mA, its
largest load at fast_hot. The pd bench then read 0.96 uA at fast_hot
(schematic, before the buffers were final; the CI figure is in the README).
