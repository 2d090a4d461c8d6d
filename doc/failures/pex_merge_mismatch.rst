.. ==========================================================================
..  pex_merge_mismatch.rst  --  merged fingers drew one mismatch
.. ==========================================================================

Merged fingers drew one mismatch
================================

The project's own extraction (layout/pex.tcl) merges the fingers of
each drawn transistor into one instance with M, which runs the filter
about four times faster with the same nets and capacitances: a short
im3 transient at tt gave the same OUT, X and tap waveforms as signoff's
unmerged extraction to 1e-10 V. The first sign-off run with it
(signoff run on commit 6b0c343 with this extraction, then uncommitted)
read im3_mismatch at -46.4 dBc for sample
1, against -52.4 dBc as the worst of the same 16 samples with the
unmerged netlist.

Cause. The kit's transistor models scale their mismatch terms by
1/sqrt(l w mult), and mult is not M: ngspice's M multiplies the device,
while mult defaults to 1. A merged device of 16 fingers took one draw
with the spread of a single finger, four times too wide, instead of the
average of 16 draws.

Fix. pex.tcl writes mult equal to M on every merged transistor, so that
a merged device draws the spread of its whole area. The 16 samples at tt
(``signoff sim signoff/hpf.toml im3 --corner tt --samples 16`` on the
working tree before commit e4fc3c4, extracted gm_lin) then
read -53.0 dBc at worst (sample 11) and -61.6 dBc at best.
