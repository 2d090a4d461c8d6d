.. ==========================================================================
..  peak_ss_hv_cold.rst  --  4 MHz peak low at ss, 1.98 V, -40 C
.. ==========================================================================

4 MHz peak low at ss, 1.98 V, -40 C
===================================

The first run of the ten-point grid read a peak error of -0.52 dB at the
4 MHz setting at ss, 1.98 V, -40 C, against the 0.5 dB limit, and every
peak error of the grid lay between -0.52 and -0.07 dB (make crossings on
the schematic, before commit 6291055). out_sf's new input lag had raised
the capacitance on X to 0.53 to 0.76 pF, which lowers Q at both
settings.

C2 went from 69 to 66 um, which raises Q by about 4.5%. Tune runs at
eight points with 66 um put every peak error between -0.36 and +0.22 dB,
and the second grid run (commit 6291055, doc/crossings.rst) met every
peak row. The point is kept as the row peak_4mhz_ss_hv_cold.
