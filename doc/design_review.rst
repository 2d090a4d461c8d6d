.. ==========================================================================
..  design_review.rst  --  review of the plan, cases and their runs
.. ==========================================================================

Design review
=============

1. Result
---------

The plan was reviewed before design work by reading and hand calculation,
and a second reading added three cases. Each case that held is entered
below with its severity, the fix and the run that covers it. A run named
with a corner was made with ``signoff sim signoff/hpf.toml BENCH --corner
CORNER`` on the schematic netlists; the figures are those of the CI run
recorded in the README unless the row says otherwise.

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
     - tune at slow_cold prints VM and the least tail margin
       (VM_SC, TAIL_SC); im3 and fc_4mhz at slow_cold.
   * - R2
     - Fast and hot at 1.62 V is worse than slow_cold for the pairs.
     - medium
     - Not built: the crossings target that runs tune and im3 at ff,
       85 C, 1.62 V and at the passive crossings.
     - Listed in signoff/pending (crossings).
   * - R3
     - The sequencer's clocked flops would draw about 2 uA in
       power-down, and d_cosim hides it.
     - high
     - The counter and synchroniser sit behind the kit clock gate,
       enabled by WAKE alone; every flop is cleared in power-down.
     - pd at fast_hot with CLK running (PD_FH). The routed sequencer
       at transistor level is not in the deck yet (seq_flow pending).
   * - R4
     - Regular hold switches do not conduct when slow and cold.
     - high
     - lvt transmission gates, W = 20 um.
     - wakeup prints OUT's feedthrough during HOLD (HOLD_TT). It stays
       near -1.5 dB, set by the impedance of VM at 10 MHz, so HOLD
       does not hold OUT at signal ground against an in-band tone.
   * - R5
     - The reference current kept flowing in power-down.
     - high
     - Series switch on IREF inside bias, opened by PD; the bench
       reference is a pfet mirror counted on VDD.
     - pd at fast_hot with the 4 MHz IREF applied (PD_FH).
   * - R6
     - The response budget was overspent at typical.
     - high
     - Flat loss removed by the bootstrapped follower in out_sf; C2/C1
       pre-compensated at typical for output conductance and excess
       phase.
     - tune at every corner prints peak and gain errors and the
       fitted Q (TUNE_TT).
   * - R7
     - X carries 0.2 to 0.38 pF, not 0.1 pF.
     - medium
     - Short-L mirrors without source resistors; out_sf input
       bootstrapped (1.4 fF).
     - tune prints the X capacitance (CX_TT).
   * - R8
     - The block diagram shorted X to Y.
     - high
     - X and Y separate; IN to Y must be band-pass.
     - tune at tt prints in_y_bandpass = 1 (BP_TT).
   * - R9
     - A model of per-unit Gm1 and Gm3 predicts about -84 dBc.
     - medium
     - Equal RC at both taps (trim gate on the -10/8 tap); the model
       is not built.
     - ratio prints the tap phase difference (PH_TT); model pending.
   * - S1
     - The settle count survives power-down, so a second wake-up can
       skip it.
     - high
     - WAKE low clears the synchroniser, the count and READY
       asynchronously; the clear is released through the two-flop
       synchroniser.
     - The ngspice demonstration deck benches/seq_demo.sp shows the full
       1.5 us count on a second wake-up and after a 40 ns WAKE low
       pulse. The self-checking bench is not built (seq_bench pending).
   * - S2
     - OUT has no defined load, and a plain follower loses 0.8 dB into
       the next section.
     - high
     - Every filter bench loads OUT with a second section at the same
       setting; out_sf is a flipped voltage follower with a
       bootstrapped drain (gain 1.007).
     - tune gain errors at both settings (TUNE_TT).
   * - S3
     - A plain pair and mirror give about 10% output conductance, so Q
       moves with setting and corner.
     - high
     - Output-side cascode with a VM-tracking bias (cas_bias), wider
       pair at lower current. Output conductance is still about 3% of
       Gm, and a mirror cascode has no headroom at fast_hot.
     - Open: peak errors at slow_cold and fast_hot in signoff/pending.
