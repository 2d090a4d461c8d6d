.. ==========================================================================
..  layout_mim_via_spacing.rst  --  VM via too close to the replica's MIM
.. ==========================================================================

VM via too close to the replica's MIM
=====================================

The first drawing of vm_replica failed DRC in both decks
(``signoff run signoff/blk_bias.toml --only drc,lvs``): KLayout reported
capm.2b_a (1.2 um between the bottom plate and other met3) and Magic
capm.11 (1.34 um between the MIM and unrelated met3) at the top of the
VM riser. LVS matched.

The riser that joins the four VM buses ended in a via3 1.0 um below the
MIM, and the met4 of the top plate came down to it over the bottom
plate's edge. The riser's met3 pad, which belongs to the top plate's net,
then lay 0.45 um from the bottom plate. Plain met3 spacing (0.3 um) is
met there, but the kit keeps every other met3 net further from a MIM.

The MIM now lies over both strips, and the VM riser stands right of
them, 1.95 um from the plate's lip and 2.95 um from the capacitor, with
the top plate brought out to it on met4. The bottom plate reaches the
p-tap ring through vias in its lip, because no via2 may lie under the
dielectric. The cell's height fell from 56 to 31 um with it.
