.. ==========================================================================
..  layout_dummy_resistor_heads.rst  --  open dummies beside Rf
.. ==========================================================================

Open dummy resistors beside Rf
==============================

The first extraction of bias (build/pex/bias.spice) showed both dummy
res_high_po units at the ends of Rf's row with their heads on nets of
their own, flagged floating, instead of on VSS. A dummy that is not
shorted stays in the netlist as an extra resistor, which LVS does not
drop, and its heads float in every bench.

The met1 straps from the dummies' heads to the p-tap ring stopped at the
head's edge, while the head's own met1 is drawn 0.03 um inside the
contact, so the two never touched. No rule catches the gap, because
both pieces are legal on their own.

The straps now run 1 um into each head, and the extraction shows both
dummies with all three terminals on VSS. The extracted netlist of a new
cell is read for floating nets of devices before its first LVS run.
