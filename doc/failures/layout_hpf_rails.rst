.. ==========================================================================
..  layout_hpf_rails.rst  --  section wiring against the leaves' rails
.. ==========================================================================

Section wiring against the leaves' rails
========================================

The first complete drawing of the hpf section matched in LVS but failed
DRC in both decks (``signoff run signoff/hpf_layout.toml --only drc``):
li.5 at the four contact rows of R1, met1.2 where supply stubs met the
leaves and next to the bridges between stacked leaves, and met1.3a/b
beside two of those bridges.

R1's heads carried their local interconnect only as wide as the poly
contacts, and the kit wants 0.08 um more in one direction. The supply
stubs were drawn as square-ended wires, so their leaf end ran 0.25 um past
the tap rail into the leaf, within 0.14 um of its inner met1. Two bridges
stopped 0.04 to 0.15 um short of a rail of their own net, which DRC takes
as two shapes, and the bridges wider than 3 um brought in the wide-metal
spacing of 0.28 um against every met1 around them.

The heads now have local interconnect 0.1 um wider than the contacts on
each side. Stubs end on the rail's centre line, and the bridges are
strips 2 um wide that reach over the whole rail on both sides. Both decks
then reported no violation.
