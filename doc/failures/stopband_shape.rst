.. ==========================================================================
..  stopband_shape.rst  --  stopband 2 dB above the ideal at 4 MHz
.. ==========================================================================

Stopband 2 dB above the ideal at the 4 MHz setting
==================================================

At the 4 MHz setting the 0.4 MHz leakage tone is rejected by 37.5 dB at tt,
while the ideal response gives 39.6 dB. The tune bench at tt (commit
13b858f, extracted gm_lin, every other leaf on its schematic) reads the
response below the 10 MHz gain 2.07 dB above the ideal at 0.4 MHz, 1.84 dB
at 1 MHz and 1.38 dB at 2 MHz, and 4.1 dB at 0.1 MHz.

The response is not the ideal biquad with its cutoff at 4 MHz. A fit of
K s^2 / (s^2 + s w0 / Q + w0^2) to the same sweep from 0.3 to 30 MHz gives
f0 = 3.43 MHz, Q = 0.84 and K = +0.41 dB (0.15 dB rms misfit), against the
ideal's f0 = 3.81 MHz and Q = 0.957. The IREF search sets the point 1 dB
under the peak to 4 MHz, and with the lower Q that point needs a lower w0.
The stopband falls as (f / f0)^2, so it sits 20 log (3.81 / 3.43)^2 =
1.8 dB high. The peak and passband rows still read near the ideal because
they are taken against 0 dB, and K lifts the response by 0.4 dB.

The other 0.3 dB at 0.4 MHz is the zero that Y's output conductance puts
in the response (doc/failures/rejection_output_conductance.rst). It now
sits near 0.07 MHz, and the response falls at 20 dB a decade below 30 kHz.

No fix is made in this revision. Raising Q to 0.957 (a smaller C2 or less
damping from R1) together with K at 0 dB would return about 1.8 dB of
rejection, but it moves the gain and peak rows at every point of the
range, and gain_4mhz has only 0.003 dB of room at ss, 1.62 V, 85 C. The
rejection rows hold with room: 37.5 dB at tt and 36.2 dB at slow_cold
against 35 dB.
