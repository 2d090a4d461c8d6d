.. ==========================================================================
..  hold_gate_follower_input.rst  --  follower input behind the series gate
.. ==========================================================================

Follower input behind the series gate
=====================================

The first out_hold put a transmission gate of W = 2 um (nfet and pfet) in
series with out_sf's input, with M1 still 56/0.5. The gate alone (X to
out_sf's input) added -71.6 dBc at tt and -56.8 dBc at slow_cold in the
im3 bench, although the same gate in front of the same follower in a block
bench added nothing measurable. In the filter out_sf's input current was
13 to 16 nA at the tones but 2.5 to 4 nA at the third-order products and more at
the second-order ones, because M1's gate area (28 um2) sees the error of
M1's VGS, which carries the follower's distortion and the next section's
input current. The gate's 3 to 10 kohm turned that current into
distortion.

A smaller gate area, with L = 0.25, cured the distortion but made the
out_sf loop ring: the stability bench gave 10 degrees at slow_cold and 40
degrees at tt and fast_hot, with the loop gain rising to +1.8 dB near 320
MHz. The series resistance lets out_sf's input follow its output and n1
through M1's capacitances, which adds loop gain above the crossover.

M1 is now 36/0.2 (7 um2) and the gate's pfet is 3 um wide. The gate adds
at most -87.7 dBc, the out_sf loop keeps 73.6, 74.2 and 69.9 degrees at
slow_cold, tt and fast_hot (stability bench, schematic), with at least
11 dB of gain margin. The gain into the next section fell from 1.007 to
1.004, which with the gates' capacitance on X moves the gain and peak
rows by 0.03 to 0.05 dB.
