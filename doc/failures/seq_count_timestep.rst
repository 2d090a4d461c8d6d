.. ==========================================================================
..  seq_count_timestep.rst  --  sequencer count lost to the time step
.. ==========================================================================

Sequencer count lost to the time step
=====================================

A wakeup run at fast_hot with the routed sequencer at transistor level,
one sequencer for each filter and 0.5 ns steps, released HOLD at 1.80 us,
11 clock periods after PD in place of 20. The filter was still settling
inside the measured window, so hold_feedthrough read -26.9 dB against its
-30 dB row. The sequencer alone at fast_hot, with the same largest step,
counted 10 and then 15.

Cause. The kit cells switch in tens of picoseconds. With ngspice's default
trtol of 7, one accepted step of 0.23 ns passed over the leaf clock edge
and the new count at the flops' D inputs together, so the flops took the
next count on the same edge. With largest steps of 0.1 and 0.02 ns the
same netlist counted without a skip, so the routed logic is sound. Under
the co-simulation, XSPICE had lowered trtol to 1 by itself.

Fix. wakeup and function measure the time from PD to HOLD and fail unless
it is 20 clock periods, so a skipped count stops the run instead of
waking the filter early. trtol = 1 also restores the count, but the
benches then ran 1.2 to 1.5 times longer, which CI cannot carry, so it is
not set. With one sequencer for both filters and 1 ns steps, the wakeup
records of the CI run of commit a778773, made before this check, show
HOLD falling at 2.70 us at all three corners, 20 periods after PD.
