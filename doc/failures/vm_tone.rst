.. ==========================================================================
..  vm_tone.rst  --  signal on VM
.. ==========================================================================

Signal on VM
============

VM carried 1.7 to 1.9 mV of each 100 mV tone in the im3 deck (tt, ff at
1.62 V and 85 C, ff at 1.98 V and -40 C), against a budget of 0.5 mV. Most
of it was VDDI's own 2.2 to 2.4 mV, which the replica follows with about
0.8 of its swing: the six amplifiers draw their signal current from VDDI.
With VDDI held by an ideal source, in a scratch deck, VM still carried
0.7 to 1.3 mV from the pair gates. Moving the hold switches to VMH left it
unchanged.

The replica is now four amplifier inverters in parallel, so its
impedance is a quarter. With VDDI held it carries 0.25 to 0.33 mV at every
grid point (scratch im3 decks). Its part that follows VDDI moves the
amplifiers' switching points in step with VM, so it acts as a small error
on the input of both paths alike and leaves the tap ratio alone. The im3
bench prints both vm_tone_mv and vm_own_tone_mv, the second against VMH,
which sits on the same VDDI and carries no pair gates.
