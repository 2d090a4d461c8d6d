.. ==========================================================================
..  amp_ratio_regulator.rst  --  tap ratio moved by the regulator's loop
.. ==========================================================================

Tap ratio moved by the regulator's loop
=======================================

With the regulator sensing VM itself, the ratio bench read +6.5% at tt
and +7.6% at fast_hot against the 2% limit, while slow_cold, where the
regulator sits in dropout, read +1.6%. The bench holds the output of
gm_lin at VM, so the transconductor's current flows into VM, which moved
by 8% of the input at 1 MHz. Within its 1.4 MHz bandwidth the loop
answered by moving VDDI by 14% of the input, and the inverters carried
that supply signal to both taps in different shares. A 1 nF capacitor on
VDDI brought fast_hot back to -1.5% (plain ngspice reruns of the ratio
deck).

In the filter VM also carries signal, about 2 mV of each 100 mV tone,
from the pair gates and the hold switches. The regulator now senses a
second vm_replica of its own, next to the one that drives VM, so no
signal on VM enters its loop. The ratio bench reads +0.79% at tt, +1.52%
at slow_cold and +1.08% at fast_hot (ratio bench, schematic).
