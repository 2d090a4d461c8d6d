.. ==========================================================================
..  fault_build_assembly.rst  --  planted fault's build broken by the assembly
.. ==========================================================================

Planted fault's build broken by the section assembly
====================================================

The first CI run with the drawn section (commit 4b05d7a) reported the
planted fault mirror_length of signoff/hpf.toml as an error, not a
catch: its build, ``make netlists layout``, failed in
build/pex/hpf.spice with "ports differ". The fault draws the units'
mirror at L = 3 um, which widens gm_lin to 345 um, and layout/hpf.tcl
reaches each leaf's pins at fixed points, so the section's wiring no
longer met them and its extraction lost ports.

signoff/hpf.toml simulates the leaves and never the drawn section, so
its faults now build with ``make netlists layout-leaves``, a target that
writes every leaf's GDS, LVS schematic and extraction without the
section; gm_lin.toml's layout_cross builds the same way. In the CI run of
commit f622596 all three faults of hpf.toml were caught again.
