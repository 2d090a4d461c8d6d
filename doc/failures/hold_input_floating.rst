.. ==========================================================================
..  hold_input_floating.rst  --  held follower input oscillating
.. ==========================================================================

Held follower input oscillating
===============================

With the low-pass in place and a shunt gate of W = 1 um, the wakeup bench
at slow_cold gave -23.3 and -22.7 dB of feedthrough. In HOLD out_sf's
input swung about 190 mV peak to peak near 4 MHz, and OUT with it, while
VM and the low-pass node were quiet. At VM = 0.94 V and VDD = 1.62 V both
shunt devices sit near their threshold, so the held input was nearly
floating, and out_sf's input, a small negative capacitance because its
gain exceeds 1, does not hold such a node still. Without the low-pass the
same gate oscillated as well, and W = 2 um still left 37 mV.

The shunt pfet is now W = 6 um with nf = 2, so that the drain on out_sf's
input is shared. It keeps the shunt at 4.3 kohm or less from 0.9 to 1.45 V
at slow_cold (blk_out_hold), the input stays within 2.3 mV peak to peak in
HOLD, and the feedthrough at slow_cold is -42.3 dB (wakeup bench,
schematic).
