.. ==========================================================================
..  gain_4mhz_damping_delay.rst  --  4 MHz passband over the ideal
.. ==========================================================================

4 MHz passband over the ideal with the drawn gm_lin
===================================================

With the drawn gm_lin in every bench, the 10 MHz gain of the 4 MHz
setting read +0.57 to +0.66 dB against the ideal response (tt, slow_cold,
fast_hot; signoff run signoff/hpf.toml on commit 6b0c343 with the
project's extraction, then uncommitted, in place of signoff's), over the 0.5 dB limit, while the 1 MHz setting stayed at
-0.24 to -0.34 dB. Five lengths of the lead resistor (24 to 44 um) had
moved it by 0.07 dB at most, as they should not reach it: the lead
resistor acts on the Ga-Gb loop, and this error sits in the
high-frequency gain.

Cause. Well above the cutoff the section's gain tends to C1 over the
capacitance on X. The damping transconductor Gc feeds X through its
amplifiers and their strings, with a delay tau, so it gives
Gc (1 - s tau): a negative capacitance tau Gc on X. It scales with the
tail current, four times larger at the 4 MHz setting than at 1 MHz,
which is why only the 4 MHz passband rose. The load of the drawn string
nodes (layout_string_load) lengthened tau; the figure needs about
1.5 to 2 ns.

Fix. A resistor R1 in series with C1 turns Gc on X into Gc + s R1 C1 Gc,
a positive capacitance R1 C1 Gc that scales with Gc as the error does.
R1 also adds R1 C1 Ga Gb / C2 of damping, which lowers both peaks. Runs
of the tune bench at tt, slow_cold and fast_hot (``signoff sim
signoff/hpf.toml tune --corner CORNER --samples 0`` on the extracted
gm_lin, in copies of the working tree before commit e4fc3c4), figures as gain_4mhz
/ peak_4mhz / peak_1mhz at the worst corner:

===========================================  ==========  ===========  ===========
variant                                      gain_4mhz   peak_4mhz    peak_1mhz
===========================================  ==========  ===========  ===========
no R1, C2 66 um, lead 44 um                  +0.66       +0.38        -0.34
R1 = 150 ohm ideal, tt only                  +0.26       -0.15        -0.25
R1 = 250 ohm ideal, tt only                  +0.06       -0.38        -0.31
R1 res_generic_po 5 x 12.5 um                +0.39       +0.13        -0.43
R1 res_generic_po 5 x 15.6 um                +0.34       -0.15        -0.46
the same, C2 65.5 um                         +0.36       -0.13        -0.41
the same, C2 65 um                           +0.37       +0.15        -0.37
C2 65.5 um, lead 40 um                       +0.37       +0.18        -0.36
===========================================  ==========  ===========  ===========

Kept: R1 of 150 ohm in silicided poly (res_generic_po 5 x 15.6 um),
C2 65 um and the lead resistor 5.73 x 40 um. The corner and grid figures
of this revision are in the README and doc/crossings.rst. The filter
now takes its input through R1, so the source impedance adds to it; the
specification's 50 ohm source is the one that the benches use.

Cost. IM3 at tt went from -64.6 dBc (extracted cells before R1, CI run of
dd53cb8) to -61.8 dBc (CI run of 352c31c); slow_cold went from -52.3 to
-54.1 dBc and the grid's worst point reads -50.0 dBc, so the linearity
rows keep their room where they are tightest.
