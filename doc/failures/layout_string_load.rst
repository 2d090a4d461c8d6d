.. ==========================================================================
..  layout_string_load.rst  --  4 MHz peaking from the strings' node load
.. ==========================================================================

4 MHz peaking from the load on the string nodes
===============================================

With both transconductors drawn, the tune bench at tt reads a Q of 0.889
at the 4 MHz setting against 0.821 on the schematic, so gain_4mhz is
+0.70 dB and peak_4mhz +0.51 dB, both over the 0.5 dB limit, against
+0.21 and -0.18 dB (``signoff sim signoff/hpf.toml tune --corner tt``).
The 1 MHz setting and fc stay met. Layout and schematic match in LVS.

Reruns of the same deck with groups of the extracted capacitors taken out
find the cause (on the extraction before the tracks were narrowed, Q
0.891). Without any wiring capacitance in gm_lin the figures come
back to +0.20 and -0.20 dB, and taking out only the capacitors of the
62 inner nodes of the resistor strings (210 fF in each cell, about 3.4 fF
a node) brings them to +0.18 and -0.18 dB. The out nets, the units'
inner nodes, the SUM nodes and the amplifier outputs each move Q by 0.04
at most. Load spread along a string delays the current that it gives the
summing node, which takes phase from the integrators at 4 MHz.

Half of that load is the resistor heads. Magic extracts 0.835 fF from
each poly head to the substrate, while the kit's res_high_po model
already carries the poly capacitance of body and heads (its p2ps
capacitors span l + 2.08 um), so every inner node is charged 1.67 fF
twice. The other half is the met1 and met2 that link interleaved units:
1.6 fF a node to the substrate and to the tracks of the other strings.
Tracks of 0.8 um pitch instead of 0.66 um moved the figures by 0.01 dB,
so the tracks are now narrow at the same pitch.

The schematic's estimated wire loads leave the string nodes out, so no
layout of this array holds the 4 MHz rows with the circuit as it stands.
The strings' own capacitance has to go into the schematic and the
compensation or the section's damping be set again with it; the circuit
is frozen for this layout, so both rows stand open.

Later. The 4 MHz peak came back within its limit with the 44 um lead
resistor, and the passband gain with a resistor in series with C1 that
cancels the damping transconductor's delay (gain_4mhz_damping_delay).
