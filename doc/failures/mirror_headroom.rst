.. ==========================================================================
..  mirror_headroom.rst  --  units' mirrors at the top of X at 1.62 V
.. ==========================================================================

Units' mirrors at the top of X at 1.62 V
========================================

The first filter missed im3 at ff, 1.62 V, 85 C (-37.6 dBc) and reached
only -44.2 dBc at ss, 1.62 V, 85 C. A gm_lin driven at its output alone,
with the two tones on X's level and its input quiet, put 0.75 uA of
third-order product into its output at the first point, against the
19.7 uA carrier that the input alone gives (-28 dBc), while the input
alone gave -60 dBc. The output conductance of three units rose from 24 uS
at X's level to 58 uS at 0.2 V above it. X sat at VM plus an offset,
1.25 V, so the mirror pfets kept 0.17 V at the top of the swing against a
VDSAT of 0.21 V.

These were scratch decks around one gm_lin_n with its buffer, the bias
block and its own replica (the forerunner of benches/gm_lin.sp), and
plain ngspice runs of the im3 deck, on the schematic netlists of the
first filter.

Four attempts were run at the failing points.

1. VDDI held by an ideal source (a stand-in only, never in the product)
   so that VM was 0.99 V: -54.1 dBc at ff, 1.62 V, 85 C. Lowering VM is
   enough, but VM then falls with VDDI wherever the old header drops.
2. A tap at a quarter of each string with twice the tail current (see
   quarter_tap): -44.8 dBc there, because the output conductance, already
   the cause, doubles as a share of Gm.
3. VM at 1.0 V, the pair drains cascoded on both sides and the mirror
   widened to 80/1: -56.2 dBc at ff, 1.62 V, 85 C and -57.5 dBc at ss,
   1.62 V, 85 C, but the output conductance was still 9 to 14% of Gm and
   moved Q so far that the 1 MHz peak error spanned 0.61 dB over the grid.
4. A wide-swing cascoded mirror (160/1 under 160/0.5, bias from a fifth
   of the mirror), with VM at 1.0 V: -51.9 and -52.0 dBc at the two
   points, output conductance under 3% of Gm, and every tune row within
   0.45 dB at all eight grid points.

The product takes attempt 4. VM is held near 1.0 V by the VDDI regulator
(vddi_reg), the units are cascoded on both sides (unit_gm) and cas_bias
gives the mirror cascode gate PCAS.
