.. ==========================================================================
..  layout_hpf_junction_area.rst  --  junction area of whole nodes in one device
.. ==========================================================================

Junction area of whole nodes in one device
==========================================

The first run of the response bench on the extracted section
(``signoff sim signoff/hpf_layout.toml hpf_layout --corner tt``) read a
passband gain error of -1.21 dB and a peak error of -1.43 dB, both out of
the 0.5 dB limit, with IREF at 120.2 uA for the 4 MHz cutoff. The filter's
tune bench on the same leaves, wired by the schematic, reads +0.29 and
-0.05 dB at 92.6 uA (``signoff sim signoff/hpf.toml tune --corner tt``).

Both sections had the same operating point to the microvolt, but X fell
2 dB under IN1 at 32 MHz against 0.04 dB in the schematic's section, a
load of some 2.5 pF. The extraction showed its source: Magic extracted the
section as placed leaves, and ext2spice then gave some devices the
junction area of their whole node (as=145.6 um2, ps=1034 um on one
cascode of the X transconductor, next to ad=0 on its neighbours), which
the merged instance's M multiplies again. The leaves' own extractions,
each flat, have none of it.

The section is now extracted from a flattened copy of its GDS
(build/pex/hpf_flat.gds, made by Magic's flatten, which keeps the leaves'
labels as INSTANCE.NAME), with layout/pex.tcl as before. No device has a
zero drain any more, and the bench reads +0.27 and -0.09 dB at 96.9 uA.
