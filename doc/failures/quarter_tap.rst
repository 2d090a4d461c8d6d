.. ==========================================================================
..  quarter_tap.rst  --  pair gates on a quarter tap
.. ==========================================================================

Pair gates on a quarter tap
===========================

Taking the pair gates from a quarter of each feedback string, with twice
the pair width and tail current, halves the pairs' drive against their
overdrive at the same VGS. Built that way, with 16-unit input and 4 + 12
and 5 + 15 feedback strings, it failed in three ways (gm_lin scratch deck
at tt, VDDI held so that VM was 1.05 V).

The tap reads k of the output plus 1 - k of the sum node, which carries
-1/A of the output. At k = 1/4 the tap falls by 3/A instead of 1/A, and
the two amplifiers' gains A differ by 14% because their feedback strings
differ, so the tap ratio was 4.5% over cbrt(2). Strings of 32 + 32 and
28 + 36 units, which load both amplifiers alike, brought it to +2.3%.

The output conductance is 3 I (lambda/2) against 0.74 k gm, so it doubles
as a share of Gm when k halves: 20 to 30% of Gm, and IM3 at ff, 1.62 V,
85 C was -44.8 dBc against -48.0 dBc at k = 1/2 in the same filter.

The 4 MHz setting needed 1.5 times the reference current, about 1.4 mW
more.

At ff, 1.98 V, -40 C the quarter tap gave -74.5 dBc against -50.0 dBc at
k = 1/2, so it works where the pair runs in weak inversion. The tap stays
at half, because with VM held at 1.0 V and the cascoded units, k = 1/2
reaches -59.7 dBc there.
