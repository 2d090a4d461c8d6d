.. ==========================================================================
..  datasheet.rst  --  duffel-hpf datasheet
.. ==========================================================================

duffel-hpf: tunable gm-C high-pass filter with cubic cancellation
=================================================================

1. Description
--------------

duffel-hpf is a hard macro for SKY130 at 1.8 V. It is a second-order,
1 dB-ripple Chebyshev high-pass filter whose cutoff is set to 1 or 4 MHz
by a reference current alone, with no trim. Each of its three
transconductors cancels the third-order distortion of its differential
pairs by feedforward: two unit transconductors driven through a gain -1
inverter amplifier, less one driven through a gain -18/14 inverter
amplifier, leave 0.36 of one unit's gm with the units' cubic terms in
opposition. A power-down input and a wake-up sequencer hold the filter at
signal ground until its bias has settled.

The transfer is

    H(s) = s^2 C1 C2 / (s^2 C1 C2 + s C2 Gc + Ga Gb)

with C1 of 70 x 70 um and C2 of 65 x 65 um (MIM). Ga takes X to Y, Gb
takes Y back to X and Gc damps X. R1 (150 ohm) in series with C1 and a
2.4 kohm resistor in series with C2 take out the transconductors' excess
phase. Every unit takes VM, the switching point of a replica inverter, as
its reference, and a regulator holds the inverters' supply VDDI so that
VM sits near 1.0 V at every corner.

2. Block diagram
----------------

X and Y are separate nets. Gb and Gc deliver their current into X and Ga
into Y, and out_sf reads X through the series gate of out_hold.

::

        R1 150 ohm   C1 (70 x 70 um MIM)
    IN --/\/\/---||--- X ----+------------+-------------+--> [out_hold] --> [out_sf] --> OUT
                      |            |             ^
                   [buf_a]      [buf_c]          |  Gb and Gc outputs
                      |            |             |
                 [Ga gm_lin_n] [Gc gm_lin_n]-----+  (Gc: X to X)
                      |                          |
                      v                          |
    Y ----------------+--------[buf_b]--[Gb gm_lin_p]
    |
    2.4 kohm lead resistor, then C2 (65 x 65 um MIM) to VSS

    hold_sw   X and Y to VMH while HOLD
    out_hold  out_sf's input parted from X and held at VM while HOLD
    bias      IREF switch and tail mirror, gated by PD
    vddi_reg  regulator for VDDI, off in PD
    cas_bias  cascode gates of the units
    hpf_seq   CLK, RST_N, WAKE -> PD, HOLD, READY (routed kit cells)

3. Ports
--------

The macro ``hpf`` has the ports below.

========  =========  ============================================================
Port      Direction  Function
========  =========  ============================================================
in        input      signal input, AC coupled through R1 and C1
out       output     filtered output, drives the next section's input
iref      input      reference current sourced into the macro, sets the cutoff
pd        input      power-down, active high
hold      input      X and Y tied to signal ground and OUT held, active high
vdd       supply     1.62 to 1.98 V
vss       supply     ground
========  =========  ============================================================

The sequencer ``hpf_seq`` has the ports below.

========  =========  ============================================================
Port      Direction  Function
========  =========  ============================================================
clk       input      10 MHz clock, gated inside
rst_n     input      asynchronous reset, PD and HOLD high
wake      input      high releases PD, low asserts PD and HOLD at once
pd        output     to the macro's pd
hold      output     released 20 clock cycles (2.0 us) after PD
ready     output     high with the release of HOLD
========  =========  ============================================================

4. Operating conditions
-----------------------

The conditions under which the rows of section 5 hold are listed below.

===============================  ===============================================================
Condition                        Value
===============================  ===============================================================
supply VDD                       1.62 to 1.98 V
temperature                      -40 to 85 C
process                          SKY130 ss to ff, resistors and MIM high to low
source                           50 ohm, DC level 0.9 V
load on OUT                      the input of a second section, whose own output carries 0.5 pF
IREF, 1 MHz setting              about 20 uA at tt, 14 to 28 uA over the range
IREF, 4 MHz setting              about 92 uA at tt, 64 to 127 uA over the range
clock                            10 MHz for hpf_seq
===============================  ===============================================================

5. Characteristics
------------------

Every row of the specification and of the project is listed below with
its limit, its figure at tt, at the worst locked corner and at the worst
of the ten grid points, and its view. Passband gain is the gain at
10 MHz and peak the largest gain, each against the ideal response, read
from the open-circuit voltage of the 50 ohm source. The corner figures
come from the CI run of commit f622596 (``.ci/run`` in a fresh clone
with an empty HOME, 2026-12-25), the grid figures from ``make
crossings`` on commit b5e25e1, whose filter circuit is the same
(doc/crossings.rst). View "extracted" means every leaf cell from the
project's extraction of its drawn layout, with the section wired by
spice/hpf.spice, "loops cut" the open views cut from the extractions of
gm_lin and vddi_reg, "model" the Verilog-A model fitted from block runs
of the same view, "RTL" Icarus and "routed" the routed sequencer. The
corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, passives
high) and fast_hot (ff, 1.98 V, 85 C, passives low).

.. list-table::
   :header-rows: 1
   :widths: 22 14 10 20 20 10

   * - Row
     - Limit
     - tt
     - Worst corner
     - Worst grid point
     - View
   * - im3
     - <= -44 dBc
     - -61.8
     - -53.8 (slow_cold)
     - -50.2 (ff, 1.98 V, -40 C)
     - extracted
   * - im3_mismatch, 16 samples at tt
     - <= -44 dBc
     - -62.4 to -52.5
     - -52.5 (sample 11)
     -
     - extracted
   * - im3_improvement, tt
     - >= 15 dB
     - met; figure withdrawn, the two filters shared one source in that run
     -
     - met; figure withdrawn, the two filters shared one source in that run
     - extracted
   * - im3_stretch
     - <= -55 dBc
     - -61.8
     - -53.8 (slow_cold), unmet
     - -50.2, unmet
     - extracted
   * - im3_ff_lv_hot (ff, 1.62 V, 85 C)
     - <= -44 dBc
     -
     - -54.0
     -
     - extracted
   * - im3_ff_hv_cold (ff, 1.98 V, -40 C)
     - <= -44 dBc
     -
     - -50.2
     -
     - extracted
   * - im3_ss_lv_hot (ss, 1.62 V, 85 C)
     - <= -44 dBc
     -
     - -55.2
     -
     - extracted
   * - amp_ratio
     - -2 to 2 %
     - -0.13
     - -0.40 (fast_hot)
     - -0.74 (ff, 1.62 V, 85 C)
     - extracted
   * - fc_1mhz
     - 0.99 to 1.01 MHz
     - 1.0001
     - 0.9997 (fast_hot)
     -
     - extracted
   * - fc_4mhz
     - 3.96 to 4.04 MHz
     - 4.002
     - 4.002 (slow_cold)
     -
     - extracted
   * - gain_1mhz
     - -0.5 to 0.5 dB
     - -0.37
     - -0.41 (fast_hot)
     - -0.49 (ff, 1.62 V, -40 C)
     - extracted
   * - peak_1mhz
     - -0.5 to 0.5 dB
     - -0.12
     - -0.34 (slow_cold)
     - -0.34 (slow_cold)
     - extracted
   * - gain_4mhz
     - -0.5 to 0.5 dB
     - +0.29
     - +0.38 (fast_hot)
     - +0.49 (ss, 1.62 V, 85 C)
     - extracted
   * - peak_4mhz
     - -0.5 to 0.5 dB
     - -0.05
     - +0.22 (fast_hot)
     - -0.36 (ss, 1.98 V, -40 C)
     - extracted
   * - peak_4mhz_ss_hv_cold (ss, 1.98 V, -40 C)
     - -0.5 to 0.5 dB
     -
     - -0.36
     -
     - extracted
   * - gain_4mhz_ss_lv_hot (ss, 1.62 V, 85 C)
     - -0.5 to 0.5 dB
     -
     - +0.49
     -
     - extracted
   * - noise_stretch, 1 MHz setting
     - <= 100 uVrms
     - 468, unmet
     - 517 (fast_hot), unmet
     -
     - extracted, .noise
   * - power, tt
     - <= 6 mW
     - 3.58
     -
     -
     - extracted
   * - pd_current, fast_hot
     - <= 2 uA
     -
     - 1.24
     -
     - extracted, routed
   * - wakeup
     - <= 5 us
     - 2.60
     - 3.00 (fast_hot)
     - 3.00 (fast_hot); failed its check at ff, 1.98 V, -40 C (HOLD
       after 19 clock periods, signoff/pending)
     - extracted, routed
   * - hold_feedthrough
     - <= -30 dB
     - -48.3
     - -33.2 (slow_cold)
     - -30.8 (ss, 1.62 V, 85 C); failed its check at ff, 1.98 V, -40 C
       (HOLD after 19 clock periods, signoff/pending)
     - extracted, routed
   * - function_typical, tt
     - >= 35 dB
     - 37.5
     -
     -
     - extracted, routed
   * - function
     - >= 35 dB
     - 37.5
     - 36.1 (slow_cold)
     -
     - extracted, routed
   * - stability
     - >= 45 deg
     - 61.3
     - 55.7 (fast_hot)
     - 52.5 (ff, 1.62 V, 85 C)
     - extracted, loops cut
   * - startup
     - <= 10 us
     - 1.62
     - 1.70 (slow_cold)
     -
     - extracted
   * - model_im3
     - -3 to 3 dB
     - -1.80
     - +4.19 (fast_hot), unmet
     -
     - model against extracted
   * - model_im3_own
     - <= -44 dBc
     - -63.6
     - -54.9 (slow_cold)
     -
     - model
   * - model_peak, tt
     - -0.5 to 0.5 dB
     - +0.05
     -
     -
     - model
   * - seq_bench, seq_reset
     - 0 failures, 0 unknowns
     - 0, 0
     -
     -
     - RTL
   * - seq_setup_slack, seq_hold_slack, 5% derate
     - >= 0 ns
     - 66.6, 0.159
     -
     -
     - routed
   * - seq_violations
     - 0
     - 0
     -
     -
     - routed

The drawn cells' configurations (gm_lin.toml, blk_bias.toml,
blk_signal.toml, blk_vddi_reg.toml) and the drawn section's
(hpf_layout.toml) ended SIGNOFF PASS in the same run, each with zero DRC
errors, an LVS match and its rows met, and both planted layout faults
were caught (doc/layout.rst). signoff/hpf.toml ended SIGNOFF OPEN, with
model_im3 at fast_hot its only miss, listed in signoff/pending. Its
planted faults (aux_gain_1, seq_hold_with_pd and mirror_length) were
caught in that run. The 100 mismatch samples of ``make mismatch`` on
commit 352c31c, with only gm_lin extracted, read -48.8 dBc at worst,
-59.7 dBc mean and 2.89 dB sigma (doc/crossings.rst).

6. Curves
---------

The plots below are drawn by ``python3 doc/plots/plot_results.py
build/signoff/hpf/spec build/linearity/linearity.csv`` from the records
of the CI run of commit a778773, with only gm_lin extracted, and of
``make linearity`` on the sources committed with this datasheet, and the
layout plots by ``make layout-plot``. The result plots have not been
drawn again from the run with every leaf extracted.

The response at both settings, with the extracted gm_lin, is shown
against the ideal 1 dB-ripple Chebyshev response at tt.

.. image:: plots/response_tt.png

The model's IM3 against tone level and placement at tt, with the two
points simulated on the transistors, is shown below.

.. image:: plots/im3_model.png

The wake-up by the routed sequencer at both settings, with a 50 mV
probe tone at 10 MHz, is shown below, and after it the whole filter
woken by the sequencer with a 0.4 MHz leakage tone and a 10 MHz in-band
tone at the 4 MHz setting.

.. image:: plots/wakeup_tt.png

.. image:: plots/function_tt.png

The drawn section, 297.6 x 325.6 um, and its gm_lin_n, 146.8 x 94.9 um,
are shown below.

.. image:: plots/hpf_layout.png

.. image:: plots/gm_lin_layout.png

7. Power-down and wake-up
-------------------------

PD high opens the reference current's series switch, turns off the
regulator and the bias, and leaves only leakage. The sequencer keeps PD
and HOLD high while WAKE is low, clears its synchroniser and counter
asynchronously on WAKE low, and stops its own clock behind the kit clock
gate, so with CLK running it adds only the gate's clock pin and leakage.
On WAKE high it releases PD after two clock edges of its synchroniser and
HOLD 20 cycles later (2.0 us at 10 MHz), with READY. While HOLD is high,
hold_sw ties X and Y to VMH and out_hold holds OUT at VM, so the output
stays at signal ground while the bias settles.

The wake-up time is the time from WAKE high to the passband gain within
1% of its final value, read from the envelope of a 10 MHz probe tone at
both settings. HOLD feedthrough is the probe tone at OUT over the last
0.5 us of HOLD against its final amplitude. pd, wakeup and function
simulate the routed sequencer's kit cells at transistor level on the
filter's VDD.

8. Linearity
------------

The IM3 rows of section 5 hold two 100 mV-peak tones at 10 and 11 MHz,
applied behind 50 ohm, at the 4 MHz setting, with the extracted gm_lin.
The same bench prints the second-order product at f2 - f1 (1 MHz)
against the smaller tone, listed below with the product at f1 + f2
(21 MHz) read from the same record. No limit applies to them, and a
receiver that follows the filter with a squaring stage should note that
the f1 + f2 product is the larger.

===========  =====================  =====================
corner       f2 - f1, 1 MHz (dBc)   f1 + f2, 21 MHz (dBc)
===========  =====================  =====================
tt           -48.6                  -39.1
slow_cold    -40.8                  -49.9
fast_hot     -47.0                  -40.7
===========  =====================  =====================

The f2 - f1 figures are the im3 bench's im2_dbc in the CI run of commit
a778773, and the f1 + f2 figures an FFT of the same OUT records over the
same 2 us window.

``make linearity`` sweeps the model's IM3 against tone level (25 to
200 mV per tone, at 10 and 11 MHz) and against tone placement (100 mV
per tone, the upper tone 1 MHz above the lower) at both settings, at tt,
and simulates three of its points on the transistors. Its table, listed
below, comes from ``make linearity`` on commit 7f9f531 at tt
(2026-12-25), with the extracted gm_lin and every other block from its
schematic; the 10 MHz, 100 mV point appears in both sweeps.

=======  ===========  ==========  ===========  ================
setting  level (mV)   lower tone  model (dBc)  transistors (dBc)
                      (MHz)
=======  ===========  ==========  ===========  ================
1 MHz    25           10          -98.170      -
1 MHz    50           10          -86.393      -
1 MHz    100          10          -66.932      -
1 MHz    150          10          -52.705      -
1 MHz    200          10          -42.847      -
1 MHz    100          2           -37.918      -32.123
1 MHz    100          3           -51.510      -
1 MHz    100          5           -59.512      -
1 MHz    100          10          -66.932      -
1 MHz    100          15          -70.378      -
1 MHz    100          20          -72.470      -
4 MHz    25           10          -86.226      -
4 MHz    50           10          -75.432      -
4 MHz    100          10          -63.510      -
4 MHz    150          10          -49.245      -
4 MHz    200          10          -38.874      -36.918
4 MHz    100          6           -59.276      -54.360
4 MHz    100          8           -61.868      -
4 MHz    100          10          -63.510      -
4 MHz    100          12          -64.564      -
4 MHz    100          15          -65.632      -
4 MHz    100          20          -66.924      -
=======  ===========  ==========  ===========  ================

The model reads under the transistors at every point where both were
run: by 3.3, 1.7 and 2.0 dB at 50, 100 and 200 mV with tones at 10 and
11 MHz (section 10 and the table above), by 4.9 dB with 100 mV tones at
6 and 7 MHz, and by 5.8 dB at the 1 MHz setting with 100 mV tones at 2
and 3 MHz, beyond the 3 dB that its row allows at 10 and 11 MHz. At the
1 MHz setting IM3 grows toward the band edge, where Y, the band-pass
node, swings more, and the transistors read -32.1 dBc with tones at 2
and 3 MHz. The 1 MHz setting runs each unit at about a fifth of the
4 MHz setting's tail current (IREF 20 against 92 uA at tt), so its
linearity in band is well short of the 4 MHz setting's. No row of the
specification holds these points, and both misses of the model are
listed in signoff/pending.

9. Noise
--------

The noise figure is an estimate from ngspice's .noise at the 1 MHz
setting, integrated input-referred from 1 to 20 MHz, so that the whole
band is passband. It counts the devices of the filter and of the load
section and the source resistance. ngspice's devices are silent in
transient, so no transient noise was run, and the sequencer's clock
noise is not in it. The figure is a stretch row of the specification and
is not met (section 5).

10. Model
---------

The Verilog-A model (model/hpf_model.va, compiled by OpenVAF) is the
filter of section 1 with its passives as ideal elements of the measured
values and each block as its equations. A linearized transconductor is
its buffer, a polynomial b1 x + b2 x^2 + b3 x^3 with a delay, then the
-1 and -18/14 amplifiers to their taps, each a gain and a delay, then the
two main units on the -1 tap and the cancelling unit on the other, each a
polynomial to the fifth order (Gm1 to Gm5) with its own gain and lag,
and the output conductance and capacitance. out_sf with out_hold is a
cubic and a delay into the next section. Every delay is a first-order
all-pass, so the model is continuous-time only.

benches/model.py fits every parameter at the corner of the run from the
blocks (benches/model_blocks.sp) at the IREF that puts the transistor
filter's cutoff at 4 MHz:

- each unit's polynomial from a ramped sweep of a gm_lin with its other
  input at VM, fitted against its own tap voltage over +-0.1 V, so that
  the amplifiers' gains do not enter it; the whole gm_lin's sweep is
  kept as a check of the cubic term;
- each path's gain and delay, the buffer's and out_sf's gain and delay
  and each unit's gain and lag from AC runs at 10.5 MHz with the real
  loads;
- the buffers' and out_sf's curves from the same ramps, scaled to their
  gain at 10.5 MHz;
- C1, C2, R1, the lead resistor and the node capacitances of X and Y
  from AC runs of the kit devices and blocks.

The same bench simulates the transistor filter with two tones at 10 and
11 MHz, of 100 mV at every corner and of 50 mV at tt, and prints model
less transistors at 100 mV as model_im3. The model's agreement in the CI
run of commit a778773 (model bench, extracted gm_lin) is listed below;
IM3 is in dBc and the difference in dB. The bench of that run still
simulated 50 mV at every corner; it does so at tt alone now, to keep CI
within its time.

===========  ==========  ==========  =====  ==========  ==========  =====
corner       100 mV      100 mV      model  50 mV       50 mV       model
             transistor  model       less   transistor  model       less
===========  ==========  ==========  =====  ==========  ==========  =====
tt           -61.85      -63.51      -1.66  -72.11      -75.43      -3.32
slow_cold    -54.09      -55.28      -1.18  -68.27      -73.46      -5.19
fast_hot     -69.74      -67.03      +2.71  -77.55      -78.58      -1.04
===========  ==========  ==========  =====  ==========  ==========  =====

At the transistors' IREF the model's cutoff reads 3.83, 3.76 and
3.87 MHz at tt, slow_cold and fast_hot, 3 to 6% under the transistors'
4.00 MHz, and its peak 0.07, 0.01 and 0.35 dB over the ideal.

The model leaves out VM's tone, whose share of IM3 case R14 of the
Design review puts at a few dB, and the units' even-order charging at
twice the signal frequency, which puts the transistors' product at f1 +
f2 about 30 dB over the model's (doc/failures/model_fit.rst). It follows
the transistors at 10 and 11 MHz; near the band edge it reads lower than
they do (section 8).

11. Integration
---------------

The points below are needed to place the macro in a receiver.

- IREF sets the cutoff alone and must be trimmed or servoed by the user:
  the tables of doc/crossings.rst give the IREF that puts the cutoff at 1
  and 4 MHz at each point of the range (14 to 27 uA and 65 to 127 uA).
  The benches source it from a pfet mirror on VDD, and in power-down the
  macro's series switch opens it.
- IN is AC coupled through R1 and C1 and sits at the DC level of its
  source. The rows hold with a 50 ohm source, whose resistance adds to
  R1, so a source of much higher impedance raises the term
  (R1 + Rs) C1 Gc on X and lowers the 4 MHz passband and peak. A
  source of lower impedance raises them. Read from the IN pin, or driven
  from a low-impedance source such as another section's OUT, the 4 MHz
  passband gain fails its row at 85 C, by up to +0.598 dB at ss, 1.62 V
  (tune bench from 1 mohm, extracted, design failure note "4 MHz
  passband from a low-impedance source").
- OUT is specified into the input of a second section, whose own output
  carries 0.5 pF. Capacitance added on OUT itself lowers out_sf's phase
  margin, and 0.5 pF there beside the next section fails the stability
  row at fast_hot, 44.6 degrees (stability bench, extracted, design
  failure note "out_sf margin with capacitance on OUT"). out_sf is a
  flipped voltage follower of about 0.2 mA, so a resistive load lowers
  its gain.
- HOLD and PD come from hpf_seq, which is placed and routed separately
  and must sit on the filter's VDD. HOLD held high keeps OUT at VM
  whatever IN does, with the feedthrough of section 5.
- VM, VMH and VDDI are internal and must not be loaded.
- The drawn section (layout/hpf.tcl) is 297.6 x 325.6 um, 0.097 mm2.
  IN, IREF and PD are labelled inside the block, OUT and HOLD at its
  right edge, and VDD and VSS on the met2 trunks of its two channels.
  Its own wiring uses met4 and met5, and C2 lies over the regulator
  (doc/layout.rst, section 15).

12. Supply rejection
--------------------

The psrr bench drives the section's own VDD with a small signal at the
4 MHz setting, with the load section and the IREF mirror on quiet supplies
of their own, and prints the gain from VDD to OUT beside the gain from IN
to OUT. The table below lists both, with their difference, from
``signoff sim signoff/hpf.toml psrr`` at each corner on commit 7f9f531
(extracted gm_lin, every other block from its schematic). No row applies
to them yet, so ``signoff run`` leaves the bench out. With every leaf
extracted, ``signoff sim signoff/hpf.toml psrr --corner tt`` on the tree of
commit b5e25e1 reads -58.7 dB from IN and -18.0 dB from VDD at 0.1 MHz
(-40.7 dB apart), and -0.05 and -5.2 dB at 4 MHz; the other corners have
not been run again.

===========  =========  ===========  ===========  ==========
corner       f (MHz)    IN to OUT    VDD to OUT   difference
                        (dB)         (dB)         (dB)
===========  =========  ===========  ===========  ==========
tt           0.1        -58.9        -18.2        -40.7
tt           1          -20.8        -12.5        -8.3
tt           4          -0.04        -6.9         6.8
tt           10         +0.81        -22.9        23.7
slow_cold    0.1        -56.9        -3.7         -53.2
slow_cold    1          -19.6        -3.3         -16.2
slow_cold    4          -0.06        -6.9         6.8
slow_cold    10         +0.86        -20.3        21.2
fast_hot     0.1        -60.1        -17.5        -42.6
fast_hot     1          -21.9        -12.6        -9.2
fast_hot     4          +0.22        -6.9         7.1
fast_hot     10         +0.89        -24.5        25.4
===========  =========  ===========  ===========  ==========

The supply reaches OUT through signal ground. VM is the switching point
of a replica inverter on VDDI, so it follows VDDI, and the section's X and
Y, which the transconductors hold at VM, follow it into OUT. At tt VDDI
carries VDD's signal at -13.0 dB at 0.1 MHz, -9.7 dB at 1 MHz and -1.9 dB
at 4 and 10 MHz, and VM carries it at -15.0, -11.7 and -4.0 dB. At
slow_cold the regulator has no headroom: VDDI sits at 1.611 V, 9 mV under
VDD (the bench's operating point), and follows VDD at -0.35 dB at every
frequency, so VM follows it at -2.8 dB and OUT at -3.7 dB at 0.1 MHz.
Above the cutoff the supply's share at OUT falls to -20 to -25 dB at
10 MHz, while X follows VM less. A section that must reject its supply
needs a regulator with headroom at 1.62 V and loop gain past the cutoff,
or a signal ground that does not follow VDDI.

13. Not verified
----------------

The following were not run or not met, and are stated here plainly.

- Every leaf is drawn and extracted, and the filter benches simulate
  the section as wired by its netlist with estimated loads of 10 fF on X
  and Y. The drawn section is held to DRC, LVS and its 4 MHz response
  at the three corners only (doc/layout.rst, section 15), with no grid
  and no mismatch run.
- The response rows hold their 0.5 dB limits over the grid but not with
  0.1 dB of room at eight of the ten points (signoff/pending,
  response_room), and the wakeup run at ff, 1.98 V, -40 C failed its
  check, with HOLD released 19 clock periods after PD, a sequencer count
  lost to the time step (signoff/pending, wakeup_ff_hv_cold).
- The HOLD feedthrough of -33.2 dB at slow_cold on the grid is set by
  OUT settling during HOLD, not by the tone (doc/crossings.rst,
  section 3). The other points with the passives high read -30.8 to
  -41.0 dB and have not been checked the same way.
- The grid of ten points (doc/crossings.rst) runs no mismatch, and pd,
  power, noise, function and startup run at the three locked corners
  only. Mismatch runs at tt only (16 samples in CI, 100 in make
  mismatch).
- No transient noise was run, and the noise of the clocked sequencer is
  not in the noise estimate.
- VM carries more of each tone than its budget at tt and at four grid
  points (signoff/pending, vm_tone), while IM3 holds there.
- The stretch rows im3_stretch and noise_stretch are not met.
- Driven from a low-impedance source, or with 0.5 pF on OUT itself, the
  section misses the gain_4mhz and stability rows at 85 C (section 11,
  signoff/pending).
- The model leaves out VM's tone and the units' even-order charging, and
  does not follow the transistors' second-order products (section 10).
