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
filter with the old header and drop resistor where it was run.

.. list-table::
   :header-rows: 1

   * - corner
     - VM (V)
     - im3_dbc
     - VDDI tone (mV)
     - im3_dbc, old VDDI
   * - tt
     - 1.052
     - -51.6
     - 2.50
     - -54.6
   * - slow_cold
     - 0.973
     - -54.3
     - 0.23
     - -56.8
   * - fast_hot
     - 1.090
     - -47.0
     - 2.79
     - -47.8
   * - ff_lv_hot
     - 1.016
     - -45.8
     - 3.04
     - -37.6
   * - ff_cold
     - 1.087
     - -37.2, missed
     - 1.92
     - -38.7, missed
   * - ss_hot
     - 1.012
     - -47.8
     - 2.97
     - -44.2
   * - ss_cold_plow
     - 0.973
     - -60.2
     - 0.30
     - not run
   * - ff_hot_phigh
     - 1.090
     - -48.9
     - 2.02
     - not run

IM3 at ff, 1.98 V and -40 C misses with either VDDI, and it does not
follow VM: the first regulator set to VM = 1.10 and 1.15 V read -37.2
and -37.5 dBc there. At tt the
regulated VM is 0.13 V lower than before, and IM3 is 3 dB worse, but
within the limit.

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
     - 0.9999 / 4.002
     - +0.025 / +0.300
     - -0.138 / +0.362
   * - slow_cold
     - 0.9999 / 4.002
     - +0.018 / +0.299
     - -0.411 / +0.291
   * - fast_hot
     - 0.9999 / 4.002
     - +0.028 / +0.321
     - -0.162 / +0.400
   * - ff_lv_hot
     - 0.9998 / 4.002
     - +0.008 / +0.147
     - -0.462 / -0.043
   * - ff_cold
     - 0.9999 / 4.004
     - +0.017 / +0.248
     - +0.190 / +0.411
   * - ss_hot
     - not measured
     - not measured
     - not measured
   * - ss_cold_plow
     - 0.9997 / 4.002
     - -0.026 / +0.197
     - -0.539, missed / +0.155
   * - ff_hot_phigh
     - 1.0000 / 4.002
     - +0.062 / +0.383
     - -0.100 / +0.437

At ss_hot the response of the 1 MHz setting rises to its largest value at
the end of the sweep, 100 MHz, and measure.response stops there, as it
did at ff_lv_hot before the regulator. The peak error of the 1 MHz
setting at ss_cold_plow misses by 0.04 dB.

4. Not run
----------

Mismatch samples were run at tt only, in the sign-off run. The noise,
function, wakeup and ratio benches were not run at the five crossings.
