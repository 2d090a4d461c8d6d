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

2. Run of 2026-12-24
--------------------

The figures below come from ``make crossings`` on commit 6291055 of
branch revision (C2 66 um), on the schematic netlists, from 07:38 to
08:09 UTC with six runs at a time. The tables were written from the
run's logs by ``python3 mk/crossings_table.py``. Every row held at every
point. The only misses are of the stretch row im3_stretch (-55 dBc), at
ff_hv_cold (-51.2 dBc), ff_lv_cold (-54.7 dBc) and ff_lv_hot
(-54.4 dBc).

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
slow_cold     -56.118    -58.721         24.317            -40.003      -63.073           3.104
ss_lv_hot     -55.607    -54.986         20.313            -39.994      -52.899           3.5138
ss_hv_cold    -57.388    -56.977         26.652            -49.265      -56.761           2.1596
ss_hv_hot     -64.842    -64.41          31.269            -50.325      -56.954           2.3258
ff_lv_cold    -54.73     -54.754         24.989            -45.142      -52.976           2.9262
ff_lv_hot     -54.376    -54.634         20.698            -45.093      -52.399           3.2568
ff_hv_cold    -51.242    -51.37          20.59             -41.9        -48.868           1.8987
fast_hot      -71.001    -70.12          29.646            -48.774      -57.823           2.1605
ss_cold_plow  -55.413    -57.231         22.925            -44.013      -56.819           3.2774
ff_hot_phigh  -68.873    -66.533         28.559            -49.489      -55.816           2.1114
============  =========  ==============  ================  ===========  ================  =========

============  ============  ===========  ==========  ============  =============  =================
point         VM tone (mV)  VM-VMH (mV)  Ga tap (%)  Ga tap (deg)  amp_ratio (%)  ratio phase (deg)
============  ============  ===========  ==========  ============  =============  =================
slow_cold     0.3131        0.3639       -0.222      0.539         -0.27835       0.37742
ss_lv_hot     0.7037        0.3867       -0.552      0.498         -0.56528       0.57555
ss_hv_cold    0.3883        0.2387       0.359       0.47          0.25271        0.35252
ss_hv_hot     0.6309        0.3388       -0.283      0.43          -0.21962       0.46739
ff_lv_cold    0.2124        0.2002       0.132       0.35          0.086827       0.29789
ff_lv_hot     0.6978        0.2945       -2.537      0.23          -0.7887        0.4
ff_hv_cold    0.4127        0.2003       0.148       0.336         0.19287        0.18215
fast_hot      0.6187        0.2755       -2.093      0.21          -0.42717       0.27826
ss_cold_plow  0.3242        0.3529       -0.723      0.435         -0.656         0.28465
ff_hot_phigh  0.4161        0.2734       -1.898      0.278         -0.18287       0.47129
============  ============  ===========  ==========  ============  =============  =================

2.2 Operating point
~~~~~~~~~~~~~~~~~~~

The tune bench prints the operating point at the 4 MHz setting, and the
reference currents of both settings, as listed below.

============  =======  ========  ===============  =================
point         VM (V)   VDDI (V)  tail margin (V)  mirror margin (V)
============  =======  ========  ===============  =================
slow_cold     0.96889  1.6113    0.164            0.077004
ss_lv_hot     1.0216   1.445     0.16042          0.094933
ss_hv_cold    1.0818   1.7566    0.27416          0.086369
ss_hv_hot     1.0808   1.5192    0.22548          0.10489
ff_lv_cold    1.0812   1.6001    0.33312          0.083442
ff_lv_hot     1.0413   1.3164    0.25303          0.10227
ff_hv_cold    1.0863   1.6065    0.33976          0.0971
fast_hot      1.0874   1.3738    0.30234          0.11468
ss_cold_plow  0.9693   1.6118    0.17512          0.077187
ff_hot_phigh  1.0871   1.3734    0.28335          0.11485
============  =======  ========  ===============  =================

============  ===========  ===============  ===============
point         X - VM (mV)  IREF 1 MHz (uA)  IREF 4 MHz (uA)
============  ===========  ===============  ===============
slow_cold     4.2312       20.625           99.505
ss_lv_hot     4.6624       27.63            148.96
ss_hv_cold    5.3728       18.329           85.874
ss_hv_hot     6.8379       25.644           132.49
ff_lv_cold    -1.2921      14.83            72.214
ff_lv_hot     3.7233       22.182           118.95
ff_hv_cold    0.38186      14.27            68.986
fast_hot      5.3016       20.815           108.91
ss_cold_plow  4.7841       17.359           87.913
ff_hot_phigh  3.9957       25.253           126.14
============  ===========  ===============  ===============

2.3 Response, loops and wake-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tune bench gives the gain and peak errors against the ideal
response, the stability bench the least phase margin of its twelve loops
and out_sf's own, and the wakeup bench the wake-up time and the HOLD
feedthrough, as listed below.

============  ===============  ===============  ===============  ===============
point         gain 1 MHz (dB)  peak 1 MHz (dB)  gain 4 MHz (dB)  peak 4 MHz (dB)
============  ===============  ===============  ===============  ===============
slow_cold     -0.2208          -0.1573          0.1847           -0.1826
ss_lv_hot     -0.2009          -0.1065          0.3127           -0.0499
ss_hv_cold    -0.2224          -0.057           0.0159           -0.3625
ss_hv_hot     -0.1851          0.0102           0.2772           -0.0804
ff_lv_cold    -0.317           -0.0749          -0.0651          -0.2493
ff_lv_hot     -0.2824          0.0556           0.186            0.0603
ff_hv_cold    -0.2712          0.1636           0.0132           -0.1064
fast_hot      -0.2456          0.2188           0.2317           0.1581
ss_cold_plow  -0.3123          -0.0696          0.0928           -0.0487
ff_hot_phigh  -0.162           0.0632           0.3038           -0.0402
============  ===============  ===============  ===============  ===============

============  ==================  ============  ============  =========
point         least margin (deg)  out_sf (deg)  wake-up (us)  HOLD (dB)
============  ==================  ============  ============  =========
slow_cold     60.967              74.3          2.899         -49.4
ss_lv_hot     63.882              68.862        2.399         -44.96
ss_hv_cold    58.898              79.222        2.399         -52.76
ss_hv_hot     63.931              73.965        2.599         -49.43
ff_lv_cold    62.917              62.917        2.499         -57.96
ff_lv_hot     58.396              58.396        2.799         -47.5
ff_hv_cold    61.516              67.369        2.799         -49.77
fast_hot      62.488              62.488        2.899         -47.24
ss_cold_plow  62.471              62.471        2.799         -55.6
ff_hot_phigh  63.98               75.008        2.799         -49.07
============  ==================  ============  ============  =========

3. Findings
-----------

IM3 is -51.2 dBc or better at every point, at least 7.2 dB under the
-44 dBc limit, and the cancellation is worth 20.3 dB or more at each. The
worst point is ff, 1.98 V, -40 C, where the tuned tail current is lowest
and the pairs run closest to weak inversion. The gm_lin bench, with its
output driven by the two tones on X's level, reads -48.9 dBc there, 1.9
dB inside the -47 dBc row of the drawn cell.

VM stays between 0.969 and 1.087 V, the tail keeps at least 0.16 V and
the mirror 0.077 V above its saturation voltage at the top of the X
swing, and X sits within 7 mV of VM. The regulator is in dropout at both
ss, 1.62 V, -40 C points, where VM is lowest.

VM carries 0.21 to 0.70 mV of each 100 mV tone, over the 0.5 mV budget
at ss_lv_hot, ss_hv_hot, ff_lv_hot and fast_hot. It is listed in
signoff/pending. The tap ratio of Ga against VM reads -2.5% at ff_lv_hot
and -2.1% at fast_hot, over the 1.5% share, while the ratio bench reads
-0.79% and -0.43% there and IM3 holds -54.4 and -71.0 dBc.

Each point where the filter once missed a row is kept as a row of
signoff/hpf.toml at the nearest locked corner: im3 at ff, 1.62 V, 85 C,
at ff, 1.98 V, -40 C and at ss, 1.62 V, 85 C (first filter: -37.6, -38.7
and -44.2 dBc), and peak_4mhz at ss, 1.98 V, -40 C (-0.52 dB with C2 of
69 um, in the run before this one). The out_sf loop at ss_cold_plow (20.7
degrees before the fix in doc/failures, out_sf_loop_margin) has no
locked corner with its passives, so it is kept by this grid alone.

4. Mismatch at typical
----------------------

``make mismatch`` ran im3 at tt with 100 mismatch samples on commit
b2f5e41 (the sources of the grid run), on the schematic netlists, from
08:29 to 09:10 UTC with five runs at a time. mk/mismatch.py summarised
the samples as listed below, and the run's own log gave the spread of the
other figures.

=============================  ===========  ===========  =========
figure                         worst        mean         sigma
=============================  ===========  ===========  =========
IM3 (dBc)                      -55.9 (88)   -63.7        3.46
IM3 at X (dBc)                 -55.4                     3.41
f2-f1 (dBc)                    -29.4                     6.88
VM tone (mV)                   0.67                      0.031
Ga tap ratio error (%)         -1.51 to +1.26            0.52
Ga tap phase (deg)             0.67                      0.094
=============================  ===========  ===========  =========

Every sample holds the -44 dBc limit with 11.9 dB to spare. The second
order product at 1 MHz, which the pair offsets make, reaches -29.4 dBc
in the worst sample against -51.2 dBc without mismatch. It has no limit.

5. Not run
----------

The grid was run on the schematic before gm_lin was drawn. The drawn
cells' wiring then raised the 4 MHz peak by 0.5 to 0.9 dB, and the lead
resistor was lengthened from 24 to 44 um to take it out (see the pending
row of gain_4mhz). The grid has not been run again on the extracted
cells, because each point then takes about three times as long; it
stands in signoff/pending. The grid runs no mismatch, and the pd, power, noise, function and
startup benches run at the three locked corners only. Every figure here
is from the schematic; the extracted gm_lin is simulated in the sign-off
run.
