.. ==========================================================================
..  hold_gate_coupling.rst  --  out_hold feedthrough set by its wiring
.. ==========================================================================

out_hold feedthrough set by its wiring
======================================

The feedthrough from X to SFIN in hold (blk_out_hold bench of
signoff/blk_signal.toml, 10 MHz, SFIN loaded with 0.17 pF for out_sf's
input) is -125.6 dB at tt on the schematic, where only the off devices'
own capacitances couple the two nodes. The first extracted cell gave
-54.5 dB, because the layout puts 3.85 fF between X and SFIN. Most of it
lies in the series gate itself, whose X and SFIN columns alternate in both
of its strips, and the rest came from the X and SFIN risers, which ran
side by side at a pitch of 1 um.

The risers are now 3 um apart, which leaves 3.2 fF. The remainder belongs
to the gate's own fingers and can only shrink with the gate. The block
row keeps the feedthrough under -40 dB, so the filter's hold_feedthrough
row (at most -30 dB at OUT) keeps its margin.
