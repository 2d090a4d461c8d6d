.. ==========================================================================
..  amp_phase_margin.rst  --  phase margin of the inverter amplifiers
.. ==========================================================================

Inverter amplifiers short of phase margin
=========================================

The stability bench gave 36 degrees at tt and 40 degrees at slow_cold for
both inverter amplifiers, against 45. The loop has a pole at the summing
node, where about 20 kohm of string drives the gate of the 96 um pfet,
and a second one at the output.

Each string now has a MIM capacitor across it with the same time
constant as its resistors: 60 fF across the input string and 120 fF (96 fF
in inv_amp_c) across each half of the feedback string. The divider is then
flat, so it sets the feedback factor and the tap ratio at every
frequency, and the summing node no longer forms a pole with the gate. The
margin went to 92 and 95 degrees at tt, and the tap phase difference at
11 MHz fell from 0.32 to 0.06 degrees (stability and ratio benches, tt,
schematic).
