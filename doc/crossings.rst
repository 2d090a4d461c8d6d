.. ==========================================================================
..  crossings.rst  --  the filter over the whole range
.. ==========================================================================

Crossings
=========

1. Grid
-------

The filter must hold its rows over the specification's range, ss to ff,
1.62 to 1.98 V and -40 to 85 C, with the passives at either end. The
grid below covers the corners of that range with the passives moving with
the process, and two points with the passives against it. slow_cold and
fast_hot are the locked corners, and the other points are the
``[[corner]]`` tables in mk/crossings.toml.

.. list-table::
   :header-rows: 1

   * - point
     - process
     - VDD (V)
     - temperature (C)
     - passives
   * - slow_cold
     - ss
     - 1.62
     - -40
     - high
   * - ss_lv_hot
     - ss
     - 1.62
     - 85
     - high
   * - ss_hv_cold
     - ss
     - 1.98
     - -40
     - high
   * - ss_hv_hot
     - ss
     - 1.98
     - 85
     - high
   * - ff_lv_cold
     - ff
     - 1.62
     - -40
     - low
   * - ff_lv_hot
     - ff
     - 1.62
     - 85
     - low
   * - ff_hv_cold
     - ff
     - 1.98
     - -40
     - low
   * - fast_hot
     - ff
     - 1.98
     - 85
     - low
   * - ss_cold_plow
     - ss
     - 1.62
     - -40
     - low
   * - ff_hot_phigh
     - ff
     - 1.98
     - 85
     - high

``make crossings`` runs the benches ratio, stability, tune, im3,
im3_plain, gm_lin and wakeup at every point, each bench at each point as
one ``signoff sim ... --samples 0`` with one ngspice, and writes the row
verdicts to build/crossings/rows.txt. The target fails on a crashed run
or a missed row; stretch rows are recorded and fail nothing.

2. Run of 2026-12-24, extracted gm_lin
--------------------------------------

The figures below come from ``make crossings`` on commit e4fc3c4, with
gm_lin_n and gm_lin_p from the project's own extraction of the drawn
cells (doc/layout.rst) and every other block from its schematic, from
17:29 to 18:29 UTC with eight runs at a time. The tables were written from
the run's logs by ``python3 mk/crossings_table.py build/crossings``. Every
row held at every point, and all 70 runs ended with exit code 0. The only
misses are of the stretch row im3_stretch (-55 dBc), at ff_hv_cold
(-50.0 dBc), ff_lv_cold (-52.8 dBc), ss_cold_plow (-52.9 dBc), slow_cold
(-54.1 dBc) and ff_lv_hot (-54.6 dBc). signoff labels these figures "on
the schematic", because the configuration's kind judges no layout; the
gm_lin cells in the runs are the extracted ones.

2.1 Linearity
~~~~~~~~~~~~~

The first table gives IM3 at OUT and at X, the improvement over the
filter with every aux input at VM (im3_plain, retuned to 4 MHz), the
second-order product at 1 MHz, and the gm_lin bench's own IM3 and output
conductance. The second gives VM's tone for each 100 mV tone, its part
against VMH, the tap ratio error and phase of Ga measured against VM in
the running filter, and the ratio bench.

============  =========  ==============  ================  ===========  ================  =========
point         IM3 (dBc)  IM3 at X (dBc)  improvement (dB)  f2-f1 (dBc)  gm_lin IM3 (dBc)  go/Gm (%)
============  =========  ==============  ================  ===========  ================  =========
slow_cold     -54.093    -55.306         22.811            -40.798      -59.215           3.1707
ss_lv_hot     -55.187    -55.034         21.308            -42.084      -53.036           3.4517
ss_hv_cold    -55.39     -55.098         25.588            -47.036      -55.551           2.2594
ss_hv_hot     -62.641    -62.673         33.189            -46.425      -56.253           2.3901
ff_lv_cold    -52.826    -52.778         23.551            -43.965      -52.148           3.0238
ff_lv_hot     -54.64     -54.957         22.737            -44.173      -54.169           3.3022
ff_hv_cold    -50.047    -50.156         19.965            -41.263      -48.511           2.0381
fast_hot      -69.745    -70.701         30.282            -47.02       -59.843           2.2811
ss_cold_plow  -52.92     -54.095         20.985            -44.839      -54.708           3.3597
ff_hot_phigh  -74.199    -72.367         31.663            -46.57       -56.361           2.1937
============  =========  ==============  ================  ===========  ================  =========

============  ============  ===========  ==========  ============  =============  =================
point         VM tone (mV)  VM-VMH (mV)  Ga tap (%)  Ga tap (deg)  amp_ratio (%)  ratio phase (deg)
============  ============  ===========  ==========  ============  =============  =================
slow_cold     0.3313        0.4224       0.17        1.102         -0.26827       0.9118
ss_lv_hot     0.6693        0.4536       -0.269      1.06          -0.55813       1.1951
ss_hv_cold    0.3562        0.2711       0.856       1.068         0.26493        0.94446
ss_hv_hot     0.6007        0.3919       0.167       0.996         -0.20962       1.0779
ff_lv_cold    0.1989        0.2291       0.356       0.832         0.10024        0.77585
ff_lv_hot     0.6627        0.3438       -2.532      0.633         -0.78164       0.91668
ff_hv_cold    0.3759        0.2297       0.37        0.82          0.20755        0.66091
fast_hot      0.5823        0.3198       -2.049      0.619         -0.4163        0.78191
ss_cold_plow  0.3434        0.4154       -0.643      0.891         -0.64798       0.71809
ff_hot_phigh  0.391         0.3118       -1.628      0.765         -0.17152       1.0872
============  ============  ===========  ==========  ============  =============  =================

2.2 Operating point
~~~~~~~~~~~~~~~~~~~

The tune bench prints the operating point at the 4 MHz setting, and the
reference currents of both settings, as listed below. It no longer
prints the tail and mirror margins, which read the units' devices by
name; the extracted cells keep no such names. The margins of the
schematic run are in section 3.

============  =======  ========  ===========
point         VM (V)   VDDI (V)  X - VM (mV)
============  =======  ========  ===========
slow_cold     0.96887  1.6113    0.60834
ss_lv_hot     1.0216   1.445     0.97573
ss_hv_cold    1.0818   1.7566    1.1245
ss_hv_hot     1.0808   1.5192    2.7183
ff_lv_cold    1.0811   1.6       -1.2794
ff_lv_hot     1.0413   1.3164    4.3313
ff_hv_cold    1.0863   1.6065    0.30024
fast_hot      1.0874   1.3738    5.623
ss_cold_plow  0.96929  1.6118    0.85197
ff_hot_phigh  1.0871   1.3734    4.3162
============  =======  ========  ===========

============  ===============  ===============
point         IREF 1 MHz (uA)  IREF 4 MHz (uA)
============  ===============  ===============
slow_cold     20.508           87.099
ss_lv_hot     27.348           126.59
ss_hv_cold    18.217           75.473
ss_hv_hot     25.377           113.16
ff_lv_cold    14.703           67.605
ff_lv_hot     22.027           109.97
ff_hv_cold    14.134           64.498
fast_hot      20.655           100.73
ss_cold_plow  17.504           82.921
ff_hot_phigh  24.694           107.69
============  ===============  ===============

2.3 Response, loops and wake-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tune bench gives the gain and peak errors against the ideal
response, the stability bench the least phase margin of its twelve loops
and out_sf's own, and the wakeup bench the wake-up time and the HOLD
feedthrough, as listed below. The stability bench opens the amplifier
loops on schematic views of gm_lin (doc/layout.rst).

============  ===============  ===============  ===============  ===============
point         gain 1 MHz (dB)  peak 1 MHz (dB)  gain 4 MHz (dB)  peak 4 MHz (dB)
============  ===============  ===============  ===============  ===============
slow_cold     -0.3233          -0.3117          0.3489           -0.0619
ss_lv_hot     -0.3037          -0.2625          0.4966           0.1174
ss_hv_cold    -0.3379          -0.2421          0.0943           -0.3429
ss_hv_hot     -0.2921          -0.1628          0.4242           0.0269
ff_lv_cold    -0.4725          -0.204           -0.0125          -0.2833
ff_lv_hot     -0.4289          -0.0385          0.3544           0.1732
ff_hv_cold    -0.4233          0.0436           0.0742           -0.1455
fast_hot      -0.3941          0.1227           0.3799           0.2257
ss_cold_plow  -0.4481          -0.1588          0.2727           0.0705
ff_hot_phigh  -0.2777          -0.1095          0.4257           0.0467
============  ===============  ===============  ===============  ===============

============  ==================  ============  ============  =========
point         least margin (deg)  out_sf (deg)  wake-up (us)  HOLD (dB)
============  ==================  ============  ============  =========
slow_cold     60.967              71.547        2.899         -49.33
ss_lv_hot     63.882              66.659        2.499         -44.81
ss_hv_cold    58.898              76.913        2.499         -52.76
ss_hv_hot     63.931              71.624        2.599         -49.01
ff_lv_cold    60.178              60.178        2.499         -58.03
ff_lv_hot     55.702              55.702        2.799         -47.53
ff_hv_cold    61.516              64.62         2.699         -49.82
fast_hot      59.459              59.459        2.899         -47.24
ss_cold_plow  59.941              59.941        2.899         -55.62
ff_hot_phigh  63.98               72.051        2.799         -48.62
============  ==================  ============  ============  =========

3. Findings
-----------

IM3 is -50.0 dBc or better at every point, at least 6.0 dB under the
-44 dBc limit, and the cancellation is worth 20.0 dB or more at each. The
worst point is ff, 1.98 V, -40 C, where the tuned tail current is lowest
and the pairs run closest to weak inversion. The gm_lin bench, with its
output driven by the two tones on X's level, reads -48.5 dBc there, 1.5
dB inside the -47 dBc row of the drawn cell.

The response rows hold with less room. The 4 MHz passband gain reads
+0.497 dB at ss, 1.62 V, 85 C, 0.003 dB inside its limit, and the 1 MHz
passband gain -0.47 dB at ff, 1.62 V, -40 C. Both come from the series
resistor R1 and C2 of 65 um, chosen from the three locked corners
(doc/failures, gain_4mhz_damping_delay); ss, 1.62 V, 85 C is kept as the
row gain_4mhz_ss_lv_hot of signoff/hpf.toml.

VM stays between 0.969 and 1.087 V, and X sits within 6 mV of VM. In the
schematic run of commit 6291055 the tail kept at least 0.16 V and the
mirror 0.077 V above its saturation voltage at the top of the X swing at
every point; this run could not read them. The regulator is in dropout at
both ss, 1.62 V, -40 C points, where VM is lowest.

VM carries 0.20 to 0.67 mV of each 100 mV tone, over the 0.5 mV budget
at ss_lv_hot, ss_hv_hot, ff_lv_hot and fast_hot. It is listed in
signoff/pending. The tap ratio of Ga against VM reads -2.5% at ff_lv_hot
and -2.0% at fast_hot, over the 1.5% share, while the ratio bench reads
-0.78% and -0.42% there and IM3 holds -54.6 and -69.7 dBc.

Each point where the filter once missed a row is kept as a row of
signoff/hpf.toml at the nearest locked corner: im3 at ff, 1.62 V, 85 C,
at ff, 1.98 V, -40 C and at ss, 1.62 V, 85 C (first filter: -37.6, -38.7
and -44.2 dBc), peak_4mhz at ss, 1.98 V, -40 C (-0.52 dB with C2 of
69 um, in the schematic run before 6291055), and gain_4mhz at ss,
1.62 V, 85 C (above). The out_sf loop at ss_cold_plow (20.7 degrees
before the fix in doc/failures, out_sf_loop_margin) has no locked corner
with its passives, so it is kept by this grid alone.

4. Mismatch at typical
----------------------

``make mismatch`` ran im3 at tt with 100 mismatch samples on commit
352c31c, with gm_lin_n and gm_lin_p from the project's extraction (each
merged transistor drawing the mismatch of its whole area) and every other
block from its schematic, from 19:29 to 20:07 UTC with eight runs at a
time. mk/mismatch.py summarised the IM3 samples, and the samples' own
logs gave the spread of the other figures, as listed below.

=============================  ===============  ===========  =========
figure                         worst            mean         sigma
=============================  ===============  ===========  =========
IM3 (dBc)                      -48.8 (88)       -59.7        2.89
IM3 at X (dBc)                 -48.6            -59.5        2.92
f2-f1 (dBc)                    -27.6            -38.5        5.18
VM tone (mV)                   0.64             0.53         0.030
Ga tap ratio error (%)         -1.86 to +1.15   +0.09        0.47
Ga tap phase (deg)             1.28             0.96         0.15
=============================  ===============  ===========  =========

Every sample holds the -44 dBc limit, the worst with 4.8 dB to spare.
The schematic record of commit b2f5e41, before the layout, read -55.9 dBc
at worst (also sample 88), -63.7 dBc mean and 3.46 dB sigma, with
neither the drawn cells nor R1. Without mismatch, IM3 at tt read
-64.6 dBc with the extracted cells before R1 (CI run of dd53cb8) and
-61.8 dBc with R1 and C2 of 65 um (CI run of 352c31c), so the series
resistor costs about 3 dB of the margin at tt; the sign-off's three
corners and the grid hold -50.0 dBc or better. The second-order product at 1 MHz, which the pair offsets make,
reaches -27.6 dBc in the worst sample against -48.6 dBc without
mismatch; it has no limit. VM's tone exceeds the 0.5 mV budget in most
samples (pending, vm_tone).

5. Not run
----------

The grid runs no mismatch, and the pd, power, noise, function and
startup benches run at the three locked corners only. The grid runs the
drawn gm_lin from the project's extraction and every other block from
its schematic; the other blocks are not drawn.
