.. ==========================================================================
..  peak_spread.rst  --  peak error differing between the two settings
.. ==========================================================================

Peak error differing between the two settings
=============================================

After the cascode and VDDI changes the peak error at 4 MHz was +0.69 dB at
slow_cold, while the 1 MHz setting read -0.39 dB there. The two settings
differed by 1.1 dB at slow_cold and by 0.6 dB at tt, so no value of C2
brought both inside 0.5 dB. Retuning C2 from 45 to 62 um (attempt 1)
centred tt and fast_hot only.

The cause is the excess phase of the amplifiers, buffers and mirrors. It
is a fixed delay, so its phase grows with frequency and raises Q four
times as much at the 4 MHz setting as at 1 MHz. A 300 ohm res_high_po in
series with C2 adds a lead of w R C2, which grows with frequency in the
same way (attempt 2). With C2 at 61.5 um the peak errors are within 0.45 dB
at both settings and all three corners (tune at each corner, schematic;
the CI figures are in the README).
