.. ==========================================================================
..  hold_feedthrough.rst  --  hold switches too weak against C1
.. ==========================================================================

Hold switches too weak against C1
=================================

The first wakeup run at tt showed the 10 MHz probe tone at OUT during HOLD
at 78% of its final amplitude (0.037 V against 0.047 V). The hold switches
were lvt transmission gates of W = 2 um, about 1 to 2 kohm, while C1 is
1.6 kohm at 10 MHz, so X followed IN through C1 instead of staying at VM.

The switches are now W = 20 um (nfet L = 0.15 um, pfet L = 0.35 um), a few
hundred ohm, which adds about 30 fF to X. The feedthrough at the end of
HOLD is now -9 to -3.5 dB of the final tone over the corners (wakeup bench,
schematic, CI run in the README). The rest is set by the impedance of VM
at 10 MHz, and no limit applies to it. It is recorded as an open
observation in the design review table, row R4.

That observation is now closed by the hold path. hold_sw returns X and Y
to VMH, a second replica that nothing else uses, and out_hold holds
out_sf's input at VM. The feedthrough has its own row, hold_feedthrough,
and the notes hold_vm_ripple and hold_input_floating give the two
failures met on the way.
