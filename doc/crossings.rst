.. ==========================================================================
..  crossings.rst  --  runs at the crossings of the corner ranges
.. ==========================================================================

Crossings
=========

1. Fast and hot at low supply
-----------------------------

``make crossings`` runs ratio, stability, tune and im3 at the fast_hot
process and temperature (ff, 85 C, passives low) with VDD at 1.62 V. It was
run on 2026-12-23 on the schematic netlists of this revision, after the
phase-lead resistor went in, and the results are listed below, failures
included.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - result
   * - ratio
     - ratio_err_pct
     - -0.31 %, met
   * - stability
     - pm_min_deg
     - 69.8 deg (out_sf), met
   * - tune, 4 MHz setting
     - fc, gain error, peak error
     - 4.002 MHz; -0.23 dB; -0.69 dB, missed
   * - tune, 1 MHz setting
     - all
     - not measured: the response rises to +0.49 dB at 100 MHz, above its
       peak of +0.25 dB near 1.8 MHz, and measure.response stops on a peak
       at the end of the sweep
   * - im3
     - im3_dbc
     - -37.6 dBc, missed (mismatch samples -38.7 to -37.0 dBc)

VM is 1.19 V there, 0.43 V under VDD, so the top of the swing at X leaves
the mirror pfets of the units about 0.2 V. This is the same cause as the
fast_hot misses before VDDI was lowered, and the lowered VDDI does not
help at 1.62 V, where the inverters draw little current. The make target
stopped after tune, and im3 was run by hand with the same command.

2. Not run
----------

Slow and cold is the slow_cold corner and runs in CI. The crossings of
passives against transistors (ss with resistors and capacitors low, ff
with them high) need corners of their own and were not run.
