.. ==========================================================================
..  cosim_single_run.rst  --  d_cosim in a bench with a tuning search
.. ==========================================================================

Sequencer co-simulation and the tuning search
=============================================

The pd, wakeup and function benches first carried both the sequencer and
the IREF bisection in one deck. Every analysis after the first stopped with
"This VVP simulation has already run and can not be reused", and the
figures were lost. The Icarus process behind d_cosim serves one analysis
of one circuit, so neither reset nor a second .ac may follow.

These benches now run as commands. benches/tuned.py runs benches/search.sp,
which holds the same filter and load without the sequencer, for each
cutoff, and then the sequencer deck once with the IREF it found.
