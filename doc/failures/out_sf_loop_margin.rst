.. ==========================================================================
..  out_sf_loop_margin.rst  --  out_sf loop at passives low and cold
.. ==========================================================================

out_sf loop at passives low and cold
====================================

Behind the out_hold series gate, out_sf's loop had 20.7 degrees of
margin at the 4 MHz setting and 25 degrees at 1 MHz at ss, 1.62 V, -40 C
with the passives low (stability bench, schematic, crossing grid). At
ss, 1.62 V, 85 C the 1 MHz response rose toward 100 MHz above its own
peak, so the tune bench could not measure that setting. The sense sink
carried 30 uA, and the pole that its transconductance made against the
drain of the drain source M4 sat close to the crossover once the
compensation capacitor was at its low end. The gain from X to OUT also
rose above 40 MHz through the gate-drain capacitance of M4, which lifted
PB.

The sense sink now carries 60 uA, which moves that pole to about
650 MHz, and the compensation capacitor grew from 1.47 to 1.7 pF. A
4.4 kohm res_high_po and a 150 fF MIM ahead of the follower's gate make a
lag near 200 MHz that cancels the rise of OUT against X, and 2.1 pF from
PB to VDD holds the drain source's gate. At ss, 1.62 V, -40 C with the
passives low the loop now has 62.5 degrees and at ff, 1.62 V, 85 C
58.4 degrees (stability bench, schematic, signoff sim of commit 12304ed),
and the 1 MHz setting at ss, 1.62 V, 85 C reads a peak error of -0.36 dB
(tune bench). The out_hold gates were widened with it (shunt nfet 4 um,
series pfet 12 um) to keep the series resistance low at slow_cold.
