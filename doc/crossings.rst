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

2. Run of 2026-12-25, every leaf extracted
------------------------------------------

The figures below come from ``make crossings`` on commit b5e25e1, in a
fresh clone, with every leaf cell from the project's extraction of its
drawn layout (doc/layout.rst) and the section wired by spice/hpf.spice,
from 06:01 to 07:40 UTC with five and then seven runs at a time. The
commits after b5e25e1 change no simulated circuit: the schematics of bias,
out_sf and out_hold took their drawn resistor units, which the benches do
not read, and the layout scripts were reorganized with every GDS identical
by KLayout XOR. The leaves' extractions and the bench views built from
them on b5e25e1 and on f2d26cc hold the same lines, in another order in
nine of the eleven files (compared sorted, with element numbers set
aside). The tables were written from the run's logs by ``python3
mk/crossings_table.py build/crossings``, except the improvement column
(section 2.1). 69 of the 70 runs ended with exit code 0. The wakeup run at
ff, 1.98 V, -40 C failed its own check: the co-simulated sequencer
released HOLD 19 clock periods after PD, one count short, which is the
time-step hazard of the design failure note "Sequencer count lost to the
time step", so wakeup and hold_feedthrough failed there (section 3). Every
other row held at every point. The only other misses are of the stretch
row im3_stretch (-55 dBc), at ff_hv_cold, ss_cold_plow, ff_lv_cold,
slow_cold and ff_lv_hot. signoff labels these figures "on the schematic",
because the configuration's kind judges no layout; the cells in the runs
are the extracted ones.

2.1 Linearity
~~~~~~~~~~~~~

The first table gives IM3 at OUT and at X, the improvement over the
filter with every aux input at VM (im3_plain, retuned to 4 MHz), the
second-order product at 1 MHz, and the gm_lin bench's own IM3 and output
conductance. The improvement is met at every point; its figures are
withdrawn, the two filters shared one source in that run. The second
gives VM's tone for each 100 mV tone, its part against VMH, the tap ratio
error and phase of Ga measured against VM in the running filter, and the
ratio bench.

============  =========  ==============  ================  ===========  ================  =========
point         IM3 (dBc)  IM3 at X (dBc)  improvement (dB)  f2-f1 (dBc)  gm_lin IM3 (dBc)  go/Gm (%)
============  =========  ==============  ================  ===========  ================  =========
slow_cold     -53.794    -55.296         withdrawn         -39.338      -60.57            3.4236
ss_lv_hot     -55.15     -55.05          withdrawn         -40.245      -52.926           3.6878
ss_hv_cold    -55.615    -55.235         withdrawn         -46.802      -56.459           2.4005
ss_hv_hot     -61.998    -62.086         withdrawn         -46.369      -55.207           2.5135
ff_lv_cold    -52.908    -52.928         withdrawn         -42.112      -52.848           3.1886
ff_lv_hot     -54.037    -54.381         withdrawn         -42.925      -53.921           3.4325
ff_hv_cold    -50.194    -50.287         withdrawn         -41.503      -48.842           2.1163
fast_hot      -71.486    -72.505         withdrawn         -47.319      -59.529           2.3453
ss_cold_plow  -52.528    -54.205         withdrawn         -42.991      -55.485           3.622
ff_hot_phigh  -71.721    -70.354         withdrawn         -46.658      -55.991           2.26
============  =========  ==============  ================  ===========  ================  =========

============  ============  ===========  ==========  ============  =============  =================
point         VM tone (mV)  VM-VMH (mV)  Ga tap (%)  Ga tap (deg)  amp_ratio (%)  ratio phase (deg)
============  ============  ===========  ==========  ============  =============  =================
slow_cold     0.3369        0.4559       0.171       1.114         -0.26208       0.91811
ss_lv_hot     0.6858        0.4849       -0.271      1.079         -0.50408       1.2241
ss_hv_cold    0.3773        0.2894       0.853       1.072         0.27779        0.94916
ss_hv_hot     0.6235        0.4178       0.173       1.006         -0.17263       1.1041
ff_lv_cold    0.1923        0.24         0.359       0.833         0.10738        0.77675
ff_lv_hot     0.6691        0.364        -2.406      0.648         -0.74283       0.92436
ff_hv_cold    0.3963        0.2399       0.373       0.819         0.21691        0.65588
fast_hot      0.6061        0.3384       -1.932      0.631         -0.3967        0.79323
ss_cold_plow  0.3473        0.4531       -0.639      0.902         -0.64179       0.72327
ff_hot_phigh  0.403         0.3277       -1.506      0.782         -0.13716       1.0972
============  ============  ===========  ==========  ============  =============  =================

2.2 Operating point
~~~~~~~~~~~~~~~~~~~

The tune bench prints the operating point at the 4 MHz setting, and the
reference currents of both settings, as listed below.

============  =======  ========  ===========
point         VM (V)   VDDI (V)  X - VM (mV)
============  =======  ========  ===========
slow_cold     0.96925  1.6117    0.25001
ss_lv_hot     1.022    1.4456    1.5586
ss_hv_cold    1.082    1.7572    2.8447
ss_hv_hot     1.0815   1.5204    4.2937
ff_lv_cold    1.0808   1.6006    2.0442
ff_lv_hot     1.0421   1.3182    7.5189
ff_hv_cold    1.0864   1.6076    4.0129
fast_hot      1.088    1.3754    8.9807
ss_cold_plow  0.96965  1.6122    0.47683
ff_hot_phigh  1.0879   1.3752    7.5697
============  =======  ========  ===========

============  ===============  ===============
point         IREF 1 MHz (uA)  IREF 4 MHz (uA)
============  ===============  ===============
slow_cold     20.228           86.133
ss_lv_hot     27.219           127.13
ss_hv_cold    18.01            74.776
ss_hv_hot     25.25            113.25
ff_lv_cold    14.805           67.936
ff_lv_hot     22.239           111.35
ff_hv_cold    14.248           64.893
fast_hot      20.855           101.85
ss_cold_plow  17.276           82.169
ff_hot_phigh  24.919           108.86
============  ===============  ===============

2.3 Response, loops and wake-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tune bench gives the gain and peak errors against the ideal
response, the stability bench the least phase margin of its twelve loops
and out_sf's own, and the wakeup bench the wake-up time and the HOLD
feedthrough, as listed below. The stability bench opens the amplifier
loops of gm_lin and the reference loop of vddi_reg on views cut from
their extractions (mk/sections.py).

============  ===============  ===============  ===============  ===============
point         gain 1 MHz (dB)  peak 1 MHz (dB)  gain 4 MHz (dB)  peak 4 MHz (dB)
============  ===============  ===============  ===============  ===============
slow_cold     -0.339           -0.3433          0.3226           -0.0942
ss_lv_hot     -0.3099          -0.2863          0.4923           0.1127
ss_hv_cold    -0.3529          -0.2661          0.077            -0.3619
ss_hv_hot     -0.3009          -0.1829          0.4215           0.0245
ff_lv_cold    -0.4865          -0.2342          -0.0285          -0.307
ff_lv_hot     -0.4377          -0.067           0.3517           0.1681
ff_hv_cold    -0.4405          0.0186           0.0606           -0.1608
fast_hot      -0.4064          0.0976           0.3765           0.2225
ss_cold_plow  -0.4678          -0.1952          0.2433           0.0276
ff_hot_phigh  -0.2837          -0.1269          0.43             0.0544
============  ===============  ===============  ===============  ===============

============  ==================  ============  ============  =========
point         least margin (deg)  out_sf (deg)  wake-up (us)  HOLD (dB)
============  ==================  ============  ============  =========
slow_cold     60.612              69.74         2.8985        -33.22
ss_lv_hot     62.135              63.431        2.5985        -30.76
ss_hv_cold    57.466              74.284        2.5985        -40.97
ss_hv_hot     62.427              67.969        2.7985        -36.88
ff_lv_cold    57.599              57.599        2.4985        -57.89
ff_lv_hot     52.539              52.539        2.8985        -49.84
ff_hv_cold    60.172              61.486        none          none
fast_hot      55.736              55.736        2.9985        -48.34
ss_cold_plow  58.013              58.013        2.8985        -54.52
ff_hot_phigh  62.722              67.503        2.8985        -38.62
============  ==================  ============  ============  =========

3. Findings
-----------

IM3 is -50.2 dBc or better at every point, 6.2 dB under the -44 dBc limit
and 3.2 dB under the -47 dBc that the drawn macro is to keep. The worst
point is ff, 1.98 V, -40 C, where the tuned tail current is lowest and the
pairs run closest to weak inversion; the gm_lin bench reads -48.8 dBc
there, 1.8 dB inside its -47 dBc row. Against the run of commit e4fc3c4, with only
gm_lin extracted, IM3 moved by 0.6 dB or less at every point above
-60 dBc.

Every response row holds its 0.5 dB limit at every point, but not with
0.1 dB of room at all of them. The 4 MHz passband gain reads +0.492 dB at
ss, 1.62 V, 85 C, +0.430 dB at ff_hot_phigh and +0.422 dB at ss, 1.98 V,
85 C, and the 1 MHz passband gain -0.487 dB at ff, 1.62 V, -40 C,
-0.468 dB at ss_cold_plow, -0.441 dB at ff, 1.98 V, -40 C, -0.438 dB at
ff, 1.62 V, 85 C and -0.406 dB at fast_hot. The peaks keep their room
(-0.362 to +0.223 dB). The passband error is set by the capacitance on X
against C1, which lowers both settings, and by Gc's delay, which raises
the 4 MHz setting with its tail current (design failure note "4 MHz
passband over the ideal with the drawn gm_lin"). R1's share scales with
the tail current too, so a longer R1 that takes 0.1 dB off the 4 MHz gain
also takes about 0.025 dB off the 1 MHz gain, which has no room to give
(an estimate from the R1 runs in that note, not simulated). Room at both
ends needs less capacitance on X (signoff/pending, response_room).

The HOLD feedthrough holds -30 dB at every point whose run passed its
check, with 0.76 dB to spare at ss, 1.62 V, 85 C (-30.76 dB) and -33.2 dB
at slow_cold, against -44.8 and -49.3 dB in the run of commit e4fc3c4.
The figure there
is not the tone. During HOLD, OUT still settles after the wake-up, by
22 mV/us 0.3 us before the release at slow_cold, and the wakeup
measurement's one-period envelope reads a ramp of slope s as a tone of
sT/pi, 1.0 mV of the 47.6 mV final tone at that point (a check of the
slow_cold record, wake_out_low.txt). The ramp has not been traced to its
source. VM settles more slowly with the extracted regulator (1.34 us
against 1.19 us with its schematic in the blk_vddi_reg bench at tt), and
out_hold holds OUT on VM through its 0.9 MHz low-pass.

VM stays between 0.969 and 1.088 V, and X sits within 9 mV of VM. The
regulator is in dropout at both ss, 1.62 V, -40 C points, where VM is
lowest. VM carries 0.19 to 0.69 mV of each 100 mV tone, over the 0.5 mV
budget at ss_lv_hot, ss_hv_hot, ff_lv_hot and fast_hot (signoff/pending,
vm_tone). The tap ratio of Ga against VM reads -2.4% at ff_lv_hot and
-1.9% at fast_hot, over the 1.5% share, while the ratio bench reads
-0.74% and -0.40% there and IM3 holds -54.0 and -71.5 dBc. The least
phase margin is 52.5 degrees, out_sf's own at ff, 1.62 V, 85 C.

The wakeup run at ff, 1.98 V, -40 C was run again with ngspice's trtol at
1, which restores the count at 1.2 to 1.5 times the run time (``signoff
sim`` of that bench and point alone, in a copy of commit b5e25e1 with
``.option trtol=1`` in benches/wakeup.sp). HOLD fell 20 periods after PD,
and the point reads a wake-up of 2.80 us and a HOLD feedthrough of -50.3
dB, both within their rows.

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
section as wired by spice/hpf.spice with every leaf extracted; the drawn
section (signoff/hpf_layout.toml) runs at the three locked corners only.
The mismatch record above is of the earlier revision with only gm_lin
extracted, and has not been run again.
