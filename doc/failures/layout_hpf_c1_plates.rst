.. ==========================================================================
..  layout_hpf_c1_plates.rst  --  C1 drawn with its plates the wrong way
.. ==========================================================================

C1 drawn with its plates the wrong way
======================================

LVS of the section (``signoff run signoff/hpf_layout.toml --only lvs``)
left two nets unmatched on each side: X on C1's bottom plate in the
layout but on its top plate in the schematic, and IN1 the other way
round. Every other net matched.

spice/hpf.spice had moved X to C1's top plate, so that the bottom plate's
load to the substrate lands on IN1, which R1 and the source drive. The
drawing still took X from the plate's met3 lip and IN1 from the met4 top
plate.

X now reaches the top plate on met4, from below out of the X
transconductors and from the right to the X cells, and IN1 comes down
from R1's lower head on met3 to the bottom plate. BA is then the only met5
run over C1, and Y and VM were moved just above it, so that no other net
couples into X through the top plate. LVS matched.
