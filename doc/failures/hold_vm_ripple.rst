.. ==========================================================================
..  hold_vm_ripple.rst  --  VDDI ripple reaching OUT through VM in HOLD
.. ==========================================================================

VDDI ripple reaching OUT through VM in HOLD
===========================================

With hold_sw on VMH and out_sf's input tied to VM in HOLD, the wakeup
bench at tt gave a feedthrough of -25.2 dB at the 1 MHz setting and -28.4
dB at 4 MHz, which misses the -30 dB row. In the last 0.5 us of HOLD the
10 MHz tone was 20.7 mV on VMH, 3.3 mV on VDDI and 2.6 mV on VM, and OUT
carried 2.4 mV against its final 51.7 mV. C1 drives its whole input
current into VMH, most of it comes from the replica's pfet and hence from
VDDI, and VM follows VDDI.

The shunt gate now takes VM through a res_high_po of about 100 kohm and a
1.8 pF MIM, a low-pass at 0.9 MHz that attenuates the ripple by 19 to 23 dB
at 10 MHz (blk_out_hold). Its time constant is short against the 1.5 us
of HOLD. The feedthrough is now -41.7 dB at tt and -37.6 to -42.7 dB at
the other points run (wakeup bench, schematic).
