.. ==========================================================================
..  rejection_output_conductance.rst  --  stopband lost to output conductance
.. ==========================================================================

Leakage rejection lost to the output conductance at Y
=====================================================

With plain units the function bench rejected the 0.4 MHz tone by only
29 to 30 dB at tt, against 35 dB, although the passband rows were near
their ideal values. The output conductance gY at Y turns the response into
H(s) = s C1 (s C2 + gY) / D(s), a zero at gY / (2 pi C2), which sat near
1.1 MHz (gY about 27 uS, three units of 9 uS, against C2 of 3.9 pF). Below
it the stopband falls at 20 dB a decade instead of 40.

Two changes bring the zero down. An output-side nfet_01v8_lvt cascode,
biased by cas_bias at about VM + 0.25 V, halves each unit's output
conductance at tt, and a pair twice as wide (W = 20 um) reaches the same
gm at about 0.7 times the tail current. With C2 retuned for the peak, the
function bench reads 36.5 dB at tt (schematic).

A cascode on the mirror output would help more, but at fast_hot VM + 0.21 V
leaves it 0.17 V under VDD. The review of the plan lists this case as
still open.
