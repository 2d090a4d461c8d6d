.. ==========================================================================
..  crossings.rst  --  runs at the crossings of the corner ranges
.. ==========================================================================

Crossings
=========

1. Grid
-------

The filter with the VDDI regulator was run at the three corners of the
sign-off and at five crossings of the corner ranges, listed below. The
crossings are extra ``[[corner]]`` tables in a copy of signoff/hpf.toml,
and each bench runs with ``signoff sim COPY BENCH --corner NAME
--samples 0`` on the schematic netlists.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD (V)
     - temperature (C)
     - passives
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - slow_cold
     - ss
     - 1.62
     - -40
     - high
   * - fast_hot
     - ff
     - 1.98
     - 85
     - low
   * - ff_lv_hot
     - ff
     - 1.62
     - 85
     - low
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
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

2. Linearity
------------

The table gives IM3 at the 4 MHz setting and the 10 MHz tone on VDDI,
from a copy of benches/im3.sp that also writes VDDI, and IM3 of the
filter with the old header and drop resistor where it was run. The
figures at tt, slow_cold and fast_hot are those of the sign-off run.

.. list-table::
   :header-rows: 1

   * - corner
     - VM (V)
     - im3_dbc
     - VDDI tone (mV)
     - im3_dbc, old VDDI
   * - tt
     - 1.050
     - -51.4
     - 2.13
     - -54.6
   * - slow_cold
     - 0.973
     - -54.3
     - 0.23
     - -56.8
   * - fast_hot
     - 1.086
     - -46.8
     - 2.38
     - -47.8
   * - ff_lv_hot
     - 1.017
     - -45.8
     - 2.57
     - -37.6
   * - ff_cold
     - 1.085
     - -37.1, missed
     - 1.60
     - -38.7, missed
   * - ss_hot
     - 1.011
     - -47.8
     - 2.57
     - -44.2
   * - ss_cold_plow
     - 0.973
     - -60.2
     - 0.29
     - not run
   * - ff_hot_phigh
     - 1.086
     - -48.8
     - 1.75
     - not run

IM3 at ff, 1.98 V and -40 C misses with either VDDI, and it does not
follow VM: the first regulator set to VM = 1.10 and 1.15 V read -37.2
and -37.5 dBc there. At tt the regulated VM is 0.13 V lower than before,
and IM3 is 3 dB worse, but within the limit.

3. Response
-----------

The table gives the response rows of the tune bench.

.. list-table::
   :header-rows: 1

   * - corner
     - fc 1 / 4 MHz (MHz)
     - gain error 1 / 4 MHz (dB)
     - peak error 1 / 4 MHz (dB)
   * - tt
     - 1.0000 / 4.002
     - +0.025 / +0.302
     - -0.138 / +0.365
   * - slow_cold
     - 0.9999 / 4.002
     - +0.018 / +0.300
     - -0.411 / +0.293
   * - fast_hot
     - 0.9999 / 4.002
     - +0.028 / +0.324
     - -0.164 / +0.404
   * - ff_lv_hot
     - 0.9998 / 4.002
     - +0.008 / +0.147
     - -0.462 / -0.044
   * - ff_cold
     - 0.9999 / 4.004
     - +0.018 / +0.249
     - +0.189 / +0.412
   * - ss_hot
     - not measured
     - not measured
     - not measured
   * - ss_cold_plow
     - 0.9997 / 4.002
     - -0.026 / +0.198
     - -0.538, missed / +0.157
   * - ff_hot_phigh
     - 0.9999 / 4.002
     - +0.063 / +0.386
     - -0.102 / +0.442

At ss_hot the response of the 1 MHz setting rises to its largest value at
the end of the sweep, 100 MHz, and measure.response stops there, as it
did at ff_lv_hot before the regulator. The peak error of the 1 MHz
setting at ss_cold_plow misses by 0.04 dB. The filter with the old
header and drop resistor fails the same way at ss_hot and reads
-0.567 dB at ss_cold_plow (plain ngspice reruns of the tune deck).

4. Not run
----------

Mismatch samples were run at tt only, in the sign-off run. The noise,
function, wakeup and ratio benches were not run at the five crossings.
