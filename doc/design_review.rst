.. ==========================================================================
..  design_review.rst  --  review of the plan, cases and their runs
.. ==========================================================================

Design review
=============

1. Result
---------

The plan was reviewed before design work by reading and hand calculation,
and a second reading added three cases. Each case that held is entered
below with its severity, the fix and the run that covers it. Unless a row
says otherwise, its figures come from ``signoff run signoff/hpf.toml`` on
the schematic netlists, the run whose table is in the README. Rows R4, R7
and S2 were rerun bench by bench with ``signoff sim`` after the hold path
and the out_sf change went in.

The table lists every case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - Signal ground too low when slow and cold: VM near 0.88 V leaves
       the pair's tail at or below 0 V.
     - high
     - Strong pfet_01v8_lvt over a weak L = 1 um nfet_01v8 in the
       inverters; pair gates on a tap at half of each feedback string.
     - tune at slow_cold, where vddi_reg sits in dropout: VM 0.973 V,
       least tail margin 0.16 V; im3 -54.3 dBc and fc_4mhz 4.002 MHz at
       slow_cold. Met.
   * - R2
     - Fast and hot at 1.62 V is worse than slow_cold for the pairs.
     - medium
     - vddi_reg holds VM near 1.02 V at 1.62 V. tune, im3 and the
       regulator benches ran at five crossings from extra corner tables
       in a copy of the configuration.
     - im3 -45.8 dBc at ff, 85 C, 1.62 V. ff at 1.98 V and -40 C misses
       im3 (-37.2 dBc); recorded in doc/crossings.rst and
       signoff/pending (crossings).
   * - R3
     - The sequencer's clocked flops would draw about 2 uA in
       power-down, and d_cosim hides it.
     - high
     - The counter and synchroniser sit behind the kit clock gate,
       enabled by WAKE alone; every flop is cleared in power-down.
     - pd at fast_hot with CLK running: 0.70 uA. The routed sequencer
       at transistor level is not in the deck yet (seq_flow pending).
   * - R4
     - Regular hold switches do not conduct when slow and cold, and
       switches to VM cannot silence OUT, because C1 drives its whole
       input current through VM.
     - high
     - lvt transmission gates, W = 20 um, to VMH, a second replica;
       out_hold parts out_sf from X and holds its input at VM through
       a 0.9 MHz low-pass.
     - hold_feedthrough (wakeup bench): -41.7 dB at tt, -42.3 dB at
       slow_cold, -41.9 dB at fast_hot, and -42.7 and -37.6 dB at the
       ff_lv_hot and ss_hot crossings. Met.
     - lvt transmission gates, W = 20 um.
     - wakeup prints OUT's 10 MHz feedthrough in the last 0.5 us of
       HOLD: -9.7 to -4.0 dB of the final tone over the corners. VM's
       impedance at 10 MHz sets it, so HOLD keeps the integrators from
       drifting but does not silence an in-band tone. Open, no limit.
   * - R5
     - The reference current kept flowing in power-down.
     - high
     - Series switch on IREF inside bias, opened by PD; the bench
       reference is a pfet mirror counted on VDD.
     - pd at fast_hot with the 4 MHz IREF applied: 0.70 uA. Met.
   * - R6
     - The response budget was overspent at typical.
     - high
     - Flat loss removed by the bootstrapped follower in out_sf; a
       300 ohm lead resistor in series with C2 for the excess phase, and
       C2/C1 pre-compensated for the rest.
     - tune: gain errors within 0.33 dB and peak errors within 0.41 dB
       at every corner; -0.14 and +0.36 dB peak at tt. Met.
   * - R7
     - X carries 0.2 to 0.38 pF, not 0.1 pF.
     - medium
     - Short-L mirrors without source resistors; out_sf input
       bootstrapped (1.4 fF).
     - tune prints an estimate of the X capacitance from two AC points:
       0.08 pF at tt, 0.18 pF at slow_cold, of which out_hold adds
       20 fF (blk_out_hold).
       0.10 pF at tt, 0.11 pF at slow_cold.
   * - R8
     - The block diagram shorted X to Y.
     - high
     - X and Y separate; IN to Y must be band-pass.
     - tune prints in_y_bandpass = 1 at every corner. Met.
   * - R9
     - A model of per-unit Gm1 and Gm3 predicts about -84 dBc.
     - medium
     - Equal RC at both taps (trim gate on the -10/8 tap); the model
       is not built.
     - ratio prints the tap phase difference at 11 MHz: 0.47 degrees
       at tt. The model is not built (pending).
   * - S1
     - The settle count survives power-down, so a second wake-up can
       skip it.
     - high
     - WAKE low clears the synchroniser, the count and READY
       asynchronously; the clear is released through the two-flop
       synchroniser.
     - seq_bench checks a second wake-up after READY and WAKE low
       pulses of 40 and 10 ns: 0 failures, 0 unknowns after reset.
       The planted fault seq_hold_with_pd, HOLD released with PD, is
       caught with 3438 failures.
   * - S2
     - OUT has no defined load, and a plain follower loses 0.8 dB into
       the next section.
     - high
     - Every filter bench loads OUT with a second section at the same
       setting; out_sf is a flipped voltage follower with a
       bootstrapped drain (gain 1.004), at 1.5 times the plain current
       so that it adds at most -65 dBc.
     - tune gain errors at both settings: -0.05 and +0.12 dB at tt.
       bootstrapped drain (gain 1.007).
     - tune gain errors at both settings: +0.025 and +0.30 dB at tt.
       Met at every corner.
   * - S3
     - A plain pair and mirror give about 10% output conductance, so Q
       moves with setting and corner.
     - high
     - Output-side cascode with a VM-tracking bias (cas_bias), a wider
       pair at lower current, and VDDI regulated by vddi_reg so that VM
       stays 0.6 V or more under VDD. This halves the unit's output
       conductance at tt. A mirror cascode has no headroom at
       fast_hot.
     - function 37.4 dB at tt and 37.2 dB at fast_hot; peak errors
       within 0.41 dB at both settings and all three corners. Of the
       crossings, ss, 1.62 V, -40 C with passives low misses
       peak_1mhz by 0.04 dB (doc/crossings.rst).
