.. ==========================================================================
..  out_capacitance.rst  --  out_sf margin with capacitance on OUT
.. ==========================================================================

out_sf margin with capacitance on OUT
=====================================

With 0.5 pF on OUT itself, beside the next section's input, out_sf's
loop has 44.6 degrees of phase margin at fast_hot and 42.1 degrees at
ff, 1.62 V, 85 C, under the 45-degree stability row. Without it the
same loop has 55.7 and 52.5 degrees (``make crossings`` on commit
b5e25e1). The figures come from the stability bench (``signoff sim`` at
each point, with the crossing grid's configuration, in a copy of commit
f2d26cc with 0.5 pF from OUT to ground added), every leaf extracted.

Cause. OUT is a node of out_sf's loop, so capacitance there lowers the
pole at OUT toward the loop's crossover (209 MHz at fast_hot in the run
above) and takes about 11 degrees.

Fix. None is made. The benches load OUT with a second section whose own
output carries 0.5 pF, and the rows hold with that load. A load beyond
it needs more margin in out_sf, bought with its sense current or its
compensation (signoff/pending, out_capacitance).
