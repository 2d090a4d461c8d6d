.. ==========================================================================
..  layout_tap_coupling.rst  --  IM3 lost to coupling between the taps
.. ==========================================================================

IM3 lost to coupling between the two amplifiers
===============================================

The first extraction of gm_lin_n matched its schematic, but the gm_lin
bench read -58.7 dBc at tt against -68.7 dBc for the schematic, -55.3
against -61.6 dBc at slow_cold and -52.6 against -57.8 dBc at fast_hot
(``signoff run signoff/gm_lin.toml``, and ``signoff sim signoff/hpf.toml
gm_lin`` on the schematic).

In the channel between the pair array and the resistor array the risers
ran in the order REF, TAP1, TAPC, IN, AUX, SUM1, SUMC, O1, OC, so each
net of one amplifier ran beside its partner in the other for up to 60 um
of met3. The extraction gave 10 fF between TAP1 and TAPC, 13 fF between
the SUM nodes, 10 fF between the outputs and 6.6 fF from AUX to SUM1.
The cancellation rests on the ratio of the two taps, and charge that
either tap takes from the other moves that ratio at 10 MHz.

The -1 amplifier's risers now lie left of REF and the other amplifier's
right of it. The couplings fell to 1.6 fF between the taps, 6.4 fF between
the SUM nodes (now mostly in Mp's and Mn's own buses), 4.1 fF between the
outputs and 0.9 fF from AUX to SUM1, and the bench reads -61.2 dBc at tt.
The same run with every wiring capacitor taken out of the extracted
netlist reads -66.9 dBc, so the rest of the loss is the wiring load of the
cell as a whole: taking out the taps' load alone recovers 0.7 dB, and
taking out only the couplings between the two amplifiers loses 1.7 dB.
