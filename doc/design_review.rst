.. ==========================================================================
..  design_review.rst  --  review cases of the plan and their runs
.. ==========================================================================

Design review
=============

1. Result
---------

The plan was reviewed before design work by reading and hand calculation,
and reviewed again after the first filter missed IM3 inside the
specification's range. A third reading, of the revised circuit, added the
cases V1 to V6. Each case is entered below with its severity, the fix and
the run that covers it. Figures marked (run) come from the CI run of
commit a778773 (``signoff run signoff/hpf.toml``), whose table is in the
README and the datasheet, and figures marked (grid) from the
``make crossings`` run on commit e4fc3c4 recorded in doc/crossings.rst,
whose filter circuit is the same; the grid's wake-up and HOLD figures
were made with the co-simulated sequencer of that commit. Both simulate
gm_lin_n and gm_lin_p from the project's extraction of the drawn cells
and every other block from its schematic, and every bench finished in
both. The tail margin of R11 is from the earlier grid on the schematic
(commit 6291055), because the extracted cells keep no device names to
read it by.

2. First review
---------------

The cases of the first review are listed below.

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
       inverters, pair gates on a tap at half of each feedback string,
       and VDDI regulated so that VM sits near 1.0 V.
     - tune prints VM and the least tail margin: VM 0.97 V and margin
       0.16 V at slow_cold and at ss_cold_plow, where vddi_reg sits in
       dropout (grid). Met.
   * - R2
     - Fast and hot at 1.62 V is worse than slow_cold for the pairs.
     - medium
     - Regulated VDDI, cascoded units with a wide-swing mirror (see
       R10 to R14).
     - im3 at every grid point, and the crossing rows im3_ff_lv_hot,
       im3_ff_hv_cold and im3_ss_lv_hot in CI. Met.
   * - R3
     - The sequencer's clocked flops would draw about 2 uA in
       power-down.
     - high
     - The counter and synchroniser sit behind the kit clock gate,
       enabled by WAKE until READY, and every flop is cleared in
       power-down.
     - pd at fast_hot with CLK running, with the routed sequencer at
       transistor level on the filter's VDD: 1.24 uA, of which the
       sequencer 0.11 uA (run). Met.
   * - R4
     - Regular hold switches do not conduct when slow and cold, and
       switches to VM cannot silence OUT, because C1 drives its whole
       input current through VM.
     - high
     - lvt transmission gates to VMH, a second replica; out_hold parts
       out_sf from X and holds its input at VM through a 0.9 MHz
       low-pass.
     - hold_feedthrough, a row of the project on the wakeup bench, at
       the three corners (run) and every grid point (grid). Met.
   * - R5
     - The reference current kept flowing in power-down.
     - high
     - Series switch on IREF inside bias, opened by PD; the bench
       reference is a pfet mirror counted on VDD.
     - pd at fast_hot with the 4 MHz IREF applied (run). Met.
   * - R6
     - The response budget was overspent at typical.
     - high
     - Flat loss removed by the bootstrapped follower in out_sf; a lead
       resistor of about 2.4 kohm in series with C2 for the excess
       phase, 150 ohm in series with C1 for the damping transconductor's
       delay, and C2/C1 pre-compensated for the rest.
     - tune gain and peak rows at the three corners (run) and at every
       grid point (grid). Met.
   * - R7
     - X carries 0.2 to 0.38 pF, not 0.1 pF.
     - medium
     - Short-L mirrors without source resistors, out_sf input
       bootstrapped, C2 trimmed against the measured load (see V1).
     - tune prints an estimate of the X capacitance, 0.53 to 0.76 pF
       over the grid with out_sf's input lag (grid).
   * - R8
     - The block diagram shorted X to Y.
     - high
     - X and Y separate; IN to Y must be band-pass.
     - tune prints in_y_bandpass at every corner (run).
   * - R9
     - A model of per-unit Gm1 and Gm3 predicts about -84 dBc.
     - medium
     - Equal RC at both taps (trim gate on the -18/14 tap). The model's
       units are fifth-order polynomials, each path has its gain and
       delay, each unit its own gain and lag, and the buffers and
       out_sf their curves, all from block runs at the corner.
     - The model bench at the three corners: model less transistors
       -1.7 dB (tt), -1.2 dB (slow_cold) and +2.7 dB (fast_hot) at
       100 mV per tone, -3.3, -5.2 and -1.0 dB at 50 mV (run). Met at
       10 and 11 MHz; at 6 and 7 MHz the model reads 4.9 dB under the
       transistors (make linearity, signoff/pending).
   * - S1
     - The settle count survives power-down, so a second wake-up can
       skip it.
     - high
     - WAKE low clears the synchroniser, the count and READY
       asynchronously, and the clear is released through the two-flop
       synchroniser.
     - seq_bench checks a second wake-up after READY and WAKE low
       pulses of 40 and 10 ns, and the planted fault seq_hold_with_pd
       is caught (run).
   * - S2
     - OUT has no defined load, and a plain follower loses 0.8 dB into
       the next section.
     - high
     - Every filter bench loads OUT with a second section at the same
       setting; out_sf is a flipped voltage follower with a
       bootstrapped drain.
     - tune gain errors at both settings (run, grid). Met.
   * - S3
     - A plain pair and mirror give about 10% output conductance, so Q
       moves with setting and corner.
     - high
     - Units cascoded on both sides with a wide-swing cascoded mirror,
       and VM held near 1.0 V by vddi_reg.
     - The gm_lin bench prints the output conductance as a share of
       Gm, 1.9 to 3.5% over the grid (grid).

3. Second review
----------------

The cases of the second review, made after the first filter missed IM3
at three points of the range, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R10
     - A switch from X to VM cannot silence OUT during HOLD.
     - high
     - hold_sw returns X and Y to VMH, and out_hold takes out_sf's input
       from VM and parts it from X.
     - hold_feedthrough on the wakeup bench at every corner, -41.6 dB at
       worst (run), and every grid point, -44.8 dB at worst (grid). Met.
   * - R11
     - A narrower pair at the same tap closes VM's window at slow_cold.
     - high
     - The tap stays at half. VM is held near 1.0 V by vddi_reg, and the
       units were cascoded on both sides with a wide-swing mirror, which
       bought the linearity without a lower tap (doc/failures,
       quarter_tap and mirror_headroom).
     - tune printed the tail margin at every grid point, at least
       0.16 V (schematic grid of 6291055), and im3 holds at every grid
       point, -50.0 dBc at worst (grid). Met.
   * - R12
     - A gm_lin bench with its output held at VM cannot see the mirror
       failure at 1.62 V.
     - high
     - The gm_lin bench drives the output with a source that carries
       the two tones on X's DC level, and reads the current in it.
     - gm_lin at every grid point, -48.5 dBc at worst (grid), and its
       row in signoff/gm_lin.toml on the drawn cell (run, SIGNOFF PASS).
       Met.
   * - R13
     - The model's unit polynomial cannot be fitted from a gm_lin sweep.
     - medium
     - The main units are fitted from a gm_lin with its aux input at VM
       and the cancelling unit from one with its main input at VM, each
       against its own tap; the whole gm_lin's sweep is the check.
     - The model bench prints the whole gm_lin's cubic term swept and
       predicted from the units. The block records of the run, fitted
       by model/fit.py as committed with this table, give 2.19 and
       2.52 uA/V^3 (gm_lin_n, tt), 19.4 and 20.5 (slow_cold), -3.96 and
       -3.91 (fast_hot). Met.
   * - R14
     - The IM3 budget had no share for VM's tone.
     - high
     - Four replica inverters in parallel, the regulator and the hold
       switches on replicas of their own, and the tap ratio measured
       against VM in the running filter.
     - im3 prints VM's tone, 0.20 to 0.67 mV of each 100 mV tone over
       the grid and 0.52 mV at tt (run), over the 0.5 mV budget at four
       grid points and at tt (pending, vm_tone). The tap ratio against
       VM stays within -2.5% and 1.1 degrees (grid).

4. Review of the revision
-------------------------

The revised circuit was read once more against its netlists. The cases
below were raised, and each was run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - V1
     - X carries 0.27 to 0.55 pF, which divides the input against C1 and
       moves the gain, and extraction will add more.
     - medium
     - C2 trimmed against the measured load, 66 um after out_sf's input
       lag raised it and 65 um with R1 in series with C1.
     - tune prints the X estimate and the gain errors at every grid
       point (grid); the extracted gm_lin is simulated in every bench.
   * - V2
     - The reference's start-up and its core loop were not shown.
     - high
     - Start-up devices Ms1 to Ms3 in vddi_reg sense the reference's
       own amplifier, and the stability bench opens the core loop.
     - startup at the three corners and pm_vddi_ref_deg in stability
       (run, grid). Met.
   * - V3
     - The regulator slews too slowly for HOLD to settle before its
       release.
     - high
     - Error amplifier tail of about 26 uA, HOLD count of 20 cycles
       (doc/failures, wakeup_regulator_slew).
     - wakeup and hold_feedthrough at every corner (run) and grid
       point (grid). Met.
   * - V4
     - The lead resistor's value was not stated against C2.
     - low
     - About 2.4 kohm (res_high_po 5.73 x 40 um, lengthened from 24 to 44 um for the drawn gm_lin and shortened to 40 um with R1), stated in hpf.spice.
     - tune peak rows at both settings (run, grid).
   * - V5
     - out_sf's share of the IM3 was not printed.
     - medium
     - im3 prints IM3 at X beside IM3 at OUT.
     - im3_x_dbc within 2.6 dB of im3_dbc over the grid (grid).
   * - V6
     - VM's tone is a poor proxy for the tap ratio error that it causes.
     - medium
     - im3 measures both taps against VM in the running filter.
     - tap_ga_err_pct and tap_gc_err_pct with their phases at every
       grid point (grid).
   * - V7
     - The datasheet omitted the passband's reading point, the OUT load
       and im3_plain's shared source.
     - medium
     - Datasheet sections 4, 5 and 11 state them. Improvement figures
       withdrawn.
     - tune from 1 mohm and stability with 0.5 pF on OUT miss at 85 C
       (failure notes, pending).
