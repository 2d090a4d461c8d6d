.. ==========================================================================
..  layout.rst  --  drawn gm_lin_n and gm_lin_p
.. ==========================================================================

Layout of gm_lin
================

1. Floorplan
------------

gm_lin_n and gm_lin_p are drawn by one Magic Tcl script, layout/gm_lin.tcl,
which ``make layout`` runs once for each polarity. The two cells differ
only in the wires from the taps to the pair gates. Each cell is 146.8 x
94.9 um (13,936 um2), and every port is labelled on metal in the top
cell. The drawn gm_lin_n is shown below, made from its GDS by
``make layout-plot`` (mk/plot_layout.py).

.. image:: plots/gm_lin_layout.png

The cell holds three arrays and a corner of capacitors, as listed below.

=====================  =================================================
block                  arrangement
=====================  =================================================
mirror array (left)    the three units' M3 and M4, each stacked with its
                       cascode in one diffusion, as 48 doublets on four
                       strips, point-symmetric about the array centre
pair array (middle)    cascodes on top, the six pair devices in the
                       middle and the tails below, each strip between
                       VSS rails; islands run a b c c b a and then the
                       same mirrored, so each device's fingers, each
                       unit's two devices and the three units share one
                       centroid
resistor array (right) every res_high_po unit of both amplifiers (18 and
                       14 input, 9 + 9 feedback each), point-symmetric
                       about its centre with a dummy unit at both ends of
                       every row, so both amplifiers' input and feedback
                       strings share the centroid
capacitors (bottom)    one row of MIMs (Ci, Cfa, Cfb) for each amplifier,
                       below the pair array, clear of the resistors
=====================  =================================================

The amplifier pfets share one strip on their own n-well at VDDI, and the
tap trim gate sits in an isolated p-well on a deep n-well tied to VDD,
because its body is REF. The channel between the pair array and the
resistor array carries the risers of both amplifiers, the -1 amplifier's
left of REF and the other's right of it, so no riser of one runs beside
one of the other.

2. Sign-off
-----------

``signoff run signoff/gm_lin.toml`` checks both cells for DRC (the kit's
KLayout deck and Magic's full rules), LVS with Magic and Netgen against
the schematic that mk/lvs.py writes from spice/gm_lin_*.spice and the leaf
netlists without their estimated wire loads, and the gm_lin bench on the
extracted netlist at tt, slow_cold and fast_hot. The run of commit
352c31c in a fresh clone (the CI run in the README) ended SIGNOFF PASS,
with the figures below; the CI runs of e4fc3c4 and cb87b4f gave the same.

==========================  ===========================
figure                      value
==========================  ===========================
DRC errors                  0 (both cells)
LVS                         match (both cells)
wiring capacitance          2,025 fF (each cell)
gm_lin IM3, limit -47 dBc   -64.0 (tt), -59.2 (slow_cold), -59.8 (fast_hot) dBc
planted fault layout_cross  caught by lvs
==========================  ===========================

3. Extraction
-------------

The benches simulate the project's own extraction of each cell
(``extracted`` in both configurations), which ``make layout`` writes with
layout/pex.tcl. Magic extracts every wiring capacitance, with no
threshold, and ext2spice merges the fingers of each transistor that share
all four nets and their sizes into one instance with M, and with the
kit's mult set to the same count so that its mismatch is that of the
whole area (doc/failures/pex_merge_mismatch.rst). Each cell keeps 118
instances of the 362 that signoff's own extraction gives, of which 76
are resistor units, and the filter runs about four times faster: a
0.4 us im3 transient at tt took 23 s against 68 s, with OUT, X and the
taps equal to 1e-10 V (the im3 deck of signoff sim at tt, cut to 0.4 us
and one IREF step, run by hand on both netlists before commit e4fc3c4). The layout script draws text labels (no ports) on
the inner nets that benches read by name: tap1, tapc, amp1 and ampc.
signoff checks that the netlist matches the schematic and holds at least
half of Magic's capacitance; both cells carry the same 2,025 fF of
wiring as signoff's extraction.

The extracted cells replace the schematic of gm_lin in every bench of
signoff/hpf.toml. The stability bench alone keeps schematic views of gm_lin
for its open amplifier loops, because the drawn cell has no port at the
joint of SUM and GATE. The failures met while drawing are in
doc/failures (layout_channel_short, layout_tap_coupling,
layout_string_load).
