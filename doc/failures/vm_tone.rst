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

In the current filter VM carries 0.55 mV of each 100 mV tone at tt, VMH
0.70 mV and VDDI 0.89 mV (plain ngspice rerun of the im3 deck with VDDI
recorded). Doubling the regulator's decoupling capacitor to 10 pF left
VDDI at 0.90 mV, because at 10 MHz the Miller capacitor ties the pass
device's gate to VDDI and its 1/gm, not the decoupling capacitor, sets
VDDI's impedance. VM's tone therefore stays above the 0.5 mV budget at
several grid points (doc/crossings.rst). Its effect on the cancellation
is measured directly: the im3 bench prints the tap ratio against VM in
the running filter (tap_ga_err_pct, tap_gc_err_pct and their phases),
which reads -0.23% and 0.41 degrees at tt, inside the 1.5% and 1 degree
shares of the IM3 budget.
