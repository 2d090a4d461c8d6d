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

2. Hold path at two supply crossings
------------------------------------

After the hold path and the out_sf change went in, wakeup and im3 were run
at ff_lv_hot (ff, 1.62 V, 85 C, passives low) and ss_hot (ss, 1.62 V,
85 C, passives high), with these corners appended to a copy of
signoff/hpf.toml under build/crossings. The results are listed below.
out_sf's own IM3 is OUT less the gain times X at each product, from the
records of the same im3 run, and includes the out_hold gate.

.. list-table::
   :header-rows: 1

   * - figure
     - ff_lv_hot
     - ss_hot
   * - wakeup_us
     - 2.70 us, met
     - 2.60 us, met
   * - hold_feedthrough_db
     - -42.7 dB, met
     - -37.6 dB, met
   * - im3_dbc at OUT
     - -37.8 dBc, missed
     - -43.4 dBc, missed
   * - im3_x_dbc at X
     - -37.7 dBc
     - -42.9 dBc
   * - out_sf's own IM3
     - -71.6 dBc
     - -65.9 dBc

Both misses are set at X by the transconductors. At ss_hot OUT read -44.2
dBc before the change, because the distortion of the old out_sf, -54 dBc
there, partly cancelled that of X.

3. Not run
----------

Slow and cold is the slow_cold corner and runs in CI. The crossings of
passives against transistors (ss with resistors and capacitors low, ff
with them high) need corners of their own and were not run, apart from
the two runs above.
