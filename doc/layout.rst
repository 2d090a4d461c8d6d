.. ==========================================================================
..  layout.rst  --  drawn leaf cells of the section
.. ==========================================================================

Layout of the leaf cells
========================

1. Design
---------

Every leaf cell of the section is drawn in Magic by a Tcl script,
layout/CELL.tcl, and gm_lin_n and gm_lin_p share layout/gm_lin.tcl.
``make layout`` (mk/layout.mk) runs each script to write
build/layout/CELL.gds. The same target writes the LVS schematic of each
cell, which mk/lvs.py copies from the cell netlist without its estimated
wire loads, and the project's extraction (section 12).

The scripts draw with the primitives of layout/draw.tcl. A transistor is a
strip, a row of fingers with the gate buses on one side and the source and
drain buses on the other. met1 runs vertically inside a strip, met2
carries the buses, met3 the risers that join the buses of one net, and
met4 the top plates of the MIM capacitors. The met1 of a supply net is not
bused but runs on to the tap bar beyond the buses, and each strip lies
between tap bars or inside a tap ring. A gate under 0.33 um long is too
short for a contact, and its fingers are joined by a contacted poly bar
above the diffusion (vddi_reg instead draws a wider pad on each). A device
whose body is a signal net sits in an isolated p-well on a deep n-well
tied to VDD. A resistor is a chain of straight res_high_po units joined at
their heads, because a bent body extracts with the wrong length. Two met2
lines of different nets that overlap are no DRC error, so each script
checks the met2 buses and feeders that it draws for such overlaps and
stops if it finds one. Ports are labelled on metal and made ports in the
top cell, and the inner nets that benches read carry text labels (section
11).

The drawn cells are listed below. Sizes are the bounding boxes of
build/layout/CELL.gds. The leaves' areas are signoff's CELL.area_um2 from
the runs named in section 13, and gm_lin's is its bounding box.

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - size (um)
     - area (um2)
     - configuration
   * - gm_lin_n, gm_lin_p
     - linearized transconductor, inverting and non-inverting
     - 146.82 x 94.91
     - 13,936 each
     - signoff/gm_lin.toml
   * - bias
     - IREF switch, tail mirror diode (NB) and NBF
     - 37.63 x 23.86
     - 897.85
     - signoff/blk_bias.toml
   * - cas_bias
     - cascode gate voltages NCAS and PCAS
     - 26.10 x 25.76
     - 672.21
     - signoff/blk_bias.toml
   * - vm_replica
     - replica inverter for VM, VMH and VMR
     - 35.03 x 30.65
     - 1,073.5
     - signoff/blk_bias.toml
   * - buf
     - follower ahead of each transconductor
     - 38.15 x 26.56
     - 1,013.3
     - signoff/blk_signal.toml
   * - out_sf
     - output follower
     - 114.48 x 41.09
     - 4,704
     - signoff/blk_signal.toml
   * - out_hold
     - series and shunt gates ahead of out_sf, VM low-pass
     - 60.39 x 32.98
     - 1,991.4
     - signoff/blk_signal.toml
   * - hold_sw
     - switches from X and Y to VMH
     - 15.64 x 21.72
     - 339.62
     - signoff/blk_signal.toml
   * - vddi_reg
     - VDDI regulator and its bandgap reference
     - 190.54 x 127.78
     - 24,347
     - signoff/blk_vddi_reg.toml

The placing and wiring of these cells into the section are described in
section 15.

2. gm_lin_n and gm_lin_p
------------------------

gm_lin_n and gm_lin_p are drawn by one script, layout/gm_lin.tcl, which
``make layout`` runs once for each polarity. The two cells differ only in
the wires from the taps to the pair gates. The drawn gm_lin_n is shown
below, made from its GDS by ``make layout-plot`` (mk/plot_layout.py).

.. image:: plots/gm_lin_layout.png

The cell holds three arrays and a corner of capacitors, as listed below.

========================  ==============================================
block                     arrangement
========================  ==============================================
mirror array (left)       the three units' M3 and M4, each stacked with
                          its cascode in one diffusion, as 48 doublets
                          on four strips, point-symmetric about the
                          array centre
pair array (middle)       cascodes on top, the six pair devices in the
                          middle and the tails below, each strip between
                          VSS rails. Islands run a b c c b a and then
                          the same mirrored, so each device's fingers,
                          each unit's two devices and the three units
                          share one centroid
resistor array (right)    every res_high_po unit of both amplifiers (18
                          and 14 input, 9 + 9 feedback each),
                          point-symmetric about its centre with a dummy
                          unit at both ends of every row, so both
                          amplifiers' input and feedback strings share
                          the centroid
capacitors (bottom)       one row of MIMs (Ci, Cfa, Cfb) for each
                          amplifier, below the pair array, clear of the
                          resistors
========================  ==============================================

The inverters of both amplifiers share one pfet strip (Mp, eight lvt
fingers of 12 um at L = 0.6 um each) on an n-well at VDDI, and their Mn
(one 1 um finger at L = 1 um each) stand beside the cascodes. The tap trim
gate sits in an isolated p-well on a deep n-well tied to VDD, because its
body is REF. The channel between the pair array and the resistor array
carries the risers of both amplifiers, the -1 amplifier's left of REF and
the other's right of it, so no riser of one runs beside one of the other.

Three design failure notes record what was met while drawing the cell:
"TAP1 shorted to an amplifier output in the channel", "IM3 lost to
coupling between the two amplifiers" and "4 MHz peaking from the load on
the string nodes".

3. bias
-------

bias holds the IREF switch Msw, the diode Md that makes NB for the units'
tails, the diode Mf that makes NBF behind the resistor Rf, and the devices
that gate both with PD. Msw and Md stand in the lower row, the gating
nfets and Mf in the upper row beside Mi2 and Mpf on an n-well at VDD, and
Rf on the right.

Md has the finger geometry of the units' tails in gm_lin, which copy NB:
four fingers of 10 um at L = 1 um as doublets on shared VSS contacts, with
a dummy finger at each end. Msw has the same 10 um fingers at L = 0.15 um
on a poly bar. Mf is two 1 um fingers at L = 1 um between dummies. Rf
(221 um) is 13 straight units of 17 um in series, joined by met1 at
alternate ends, with a dummy unit tied to VSS at each end of the row. The
dummies' straps reach 1 um into their heads (design failure note "Open
dummy resistors beside Rf").

The copies of NB and NBF lie in other cells, and no mirror of bias can
therefore be common-centroid. Their match rests on finger geometry alone,
and the script departs from it in two places. Mf is drawn with 1 um
fingers, while its schematic has one 2 um finger and its copies in buf and
out_sf have 2 um fingers. Rf's 13 units each carry a pair of contact
heads, so Rf reads 110.9 kohm at tt against the 104.6 kohm of the single
221 um bar first sized, and NBF is about 6 % lower. The rows hold with the
drawn value, which the schematic now holds unit for unit (design failure
note "Drawn resistor chains above their schematics").

4. cas_bias
-----------

cas_bias makes the cascode gate voltages NCAS and PCAS from NB and VM. The
nfets stand in the lower row and the pfets above them on an n-well at VDD.

The three copies of NB (Ms and Mpbn of 20 um, Mn1 of 10 um, all at
L = 1 um) are doublets of 5 um fingers on shared VSS contacts, placed Ms
Mpbn Mn1 Mpbn Ms about one centre. A dummy ends the strip on each side.
Mcr and the follower Mf stand beside them without dummies. The mirror Mp1
and Mp2 (four lvt fingers of 10 um each at L = 0.5 um) is interleaved
A B B A A B B A on shared VDD contacts about one centroid, with a dummy
standing apart at each end. Mpb (four fingers of 8 um at L = 1 um) stands
beside it without dummies.

The copies of NB are drawn with 5 um fingers, while NB's diode in bias,
the units' tails and the copies' schematic use 10 um fingers.

5. vm_replica
-------------

vm_replica is the inverter, gate tied to drain, whose output VM is the
section's signal ground. The section holds three, for VM, VMH and VMR.

Mp (32 lvt fingers of 12 um at L = 0.6 um) on an n-well at VDDI and Mn
(four fingers of 1 um at L = 1 um) keep the finger geometry of the
inverter amplifiers in gm_lin (section 2). The replica is thus four
amplifier inverters in parallel, and VM follows their switching point. A
dummy finger ends each strip. C1 (a 30 x 30 um MIM from VM to VSS) lies
over both strips, with its VSS bottom plate shielding them, and the cell
is no taller than the capacitor. The VM riser stands right of the strips,
2.95 um from the capacitor, and the top plate reaches it on met4 (design
failure note "VM via too close to the replica's MIM").

The replica and the amplifiers lie in different cells. Their match
therefore rests on finger geometry, not on proximity. The replica's strips
end in dummies, while the amplifiers' Mp strip in gm_lin has none.

6. buf
------

buf is the follower ahead of each transconductor's input strings. The
section holds three (buf_a, buf_b and buf_c).

The pair M1 and M2 (four lvt fingers of 6 um each at L = 0.4 um) is
interleaved A B B A A B B A about one centroid, with a dummy at each end
tied to TAIL. As its body is TAIL, it sits in an isolated p-well on a deep
n-well tied to VDD. The mirror M3 and M4 (eight lvt fingers of 8 um each
at L = 1.5 um) is interleaved in the same way between dummies, on an
n-well at VDD whose lower tap bar is the top bar of the deep n-well's
ring. The tail M5 (eight fingers of 2 um at L = 1 um) stands beside the
pocket, past the risers of D1 and OUT, on a separate tap ring with a dummy
at each end.

7. out_sf
---------

out_sf is the output follower, a flipped follower with a bootstrapped
drain, that drives the next section's input. The transistors fill the left
of the cell, and C1, R1 and C7 stand right of a channel of risers.

The transistors are arranged as listed below.

=====================  =================================================
block                  arrangement
=====================  =================================================
bottom row             M8, M7 (six fingers) and M6 in one diffusion on
                       NBF (2 um fingers at L = 1 um), and M2 (sixteen
                       lvt fingers of 5 um at L = 0.5 um) at its right
                       end, each between dummies
mirror rows            M4 (54 fingers of 4 um at L = 0.5 um) in two rows
                       on one gate bus, M5 as a doublet in the lower row
                       with 12 fingers of M4 left of it and 14 right,
                       dummies at the row ends, on an n-well at VDD
M3                     eight lvt fingers of 2 um at L = 0.5 um at the
                       right end of the upper mirror row
M1                     four lvt fingers of 9 um at L = 0.2 um on a poly
                       bar, in an isolated p-well at OUT on a deep n-well
                       whose ring's top bar is the mirror rows' VDD rail
=====================  =================================================

The devices of the follower's loop sit together at the right end of the
transistors, M1 under M3 and over M2, next to the risers of N1, OUT, SENSE
and PB. The input lag R2 (two straight units of 9 um at W = 1.41 um in
series) and C6 (8.5 x 8.5 um) stand left of the pocket, with G on a riser
between C6 and the pocket. C1 (29 x 29 um) has its top plate on SENSE and
its bottom plate on the upper head of R1 (W = 5.73 um, L = 2.4 um), whose
lower head is on VSS. C7 (32 x 32 um) holds PB to VDD. The rows and their
tap bars are placed as the design failure note "out_sf rows cut off from
their tap bars" describes.

The script departs from what a reader might expect in four places. M5 lies
in the lower row alone, and M4 and M5 do not share a centroid. M1 and M3
have no dummies. M3 is drawn with 2 um fingers, where its schematic has
four fingers of 4 um, and LVS accepts both as the same width. R2's two
units carry two pairs of heads (4.70 against 4.42 kohm for one 18 um bar),
and the schematic now holds the same two units.

8. out_hold
-----------

out_hold parts out_sf's input SFIN from X in hold and holds it at VM
through a low-pass. Three columns stand side by side with the nfets below
and the pfets above on an n-well at VDD: the inverter, the series gate
from X to SFIN (Msn, one lvt finger of 4 um at L = 0.15 um, and Msp, two
lvt fingers of 6 um at L = 0.35 um) and the shunt gate from SFIN to VMF
(Mhn of 1 um and Mhp of two 3 um fingers).

Any capacitance from X to SFIN is feedthrough in hold. Their risers
therefore stand 3 um apart, and the rest of the coupling lies in the
series gate, whose X and SFIN columns alternate in both strips (design
failure note "out_hold feedthrough set by its wiring"). Rf (200 um) is
eight straight units of 25 um in series, and VMF leaves at the unit next
to the gates. Cf (30 x 30 um) has its top plate on VMF and its bottom
plate on the right bar of the tap ring. No device of the cell is matched,
and it has no dummies. Rf's eight units carry eight pairs of heads (98.4
against 94.7 kohm for one 200 um bar), and the schematic now holds the
same eight units.

9. hold_sw
----------

hold_sw ties X and Y to VMH in hold. The nfets Mnx and Mny (four lvt
fingers of 5 um each at L = 0.15 um, on one poly bar) share the lower
strip, and the pfets Mpx and Mpy (four lvt fingers of 5 um each at
L = 0.35 um) the upper strip on an n-well at VDD. The X fingers lie left
and the Y fingers right of the middle VMH column, so both nodes see the
same devices. The inverter that makes HOLDB stands at the right. The
risers of VMH and X stand at the left end and that of Y right of the
switches, and the wiring of the two nodes is therefore not mirrored. The
cell has no dummies.

10. vddi_reg
------------

vddi_reg is the regulator that the VDDI regulator datasheet describes,
with its bandgap reference. The port VM is the error amplifier's input,
and the replica that drives it (VMR) is a vm_replica placed in the
section, not part of this cell. The drawn cell is shown below, made from
its GDS by mk/plot_layout.py.

.. image:: plots/vddi_reg_layout.png

The cell holds the blocks listed below.

==============================  ========================================
block                           arrangement
==============================  ========================================
nfet stack (lower left)         from the bottom, the gating devices, the
                                start-up devices, Mnb and Mo5, the error
                                amplifier's tail Me5, its pair Me1 and
                                Me2, and the core amplifier's pair Mo1
                                and Mo2, each strip between tap rails
pfet stack (upper left)         from the bottom, the core mirror with
                                Mo3 and Mo4, Mpt, the loads Me3 and Me4,
                                the gating devices with Mrv, the
                                start-up device Ms3, and the pass device
                                (30 fingers of 10 um at L = 0.25 um on
                                one gate bus, with wide VDD and VDDI
                                straps)
channel (middle)                one met3 track for each of the 19 nets
                                that join the blocks
resistor array (lower right)    84 res_high_po units of R1, Rxa, Rxb, R3
                                and Rv in one row, with two dummies at
                                each end
pnp array (right)               8 x 5 units of the kit's fixed pnp cell
capacitors (upper right)        Cc (pass gate to VDDI) and Cdec (VDDI to
                                VSS), 50 x 50 um MIMs side by side
==============================  ========================================

The pnp array places Qa's two units in the middle of a 6 x 3 core and Qb's
sixteen around them, which gives the 1:8 pair one centroid. A ring of 22
dummy units surrounds the core. The units stand on the kit cell's 6.44 um
pitch with their collector rings overlapping, each base is tied to its
collector ring in li, and each dummy's emitter is tied to it in met1.

Each bandgap resistor is a chain of straight units: R1 of four units of
12.845 um at W = 1.41 um, and Rxa and Rxb of fourteen units of 18.85 um,
R3 of ten of 18.87 um and Rv of 42 of 18.465 um, at W = 0.69 um. The left
half of the row spreads the units of each resistor evenly and the right
half mirrors it. All five resistors thus share the centre of the array,
and Rxa and Rxb stand side by side throughout. The units are shortened so
that each resistor keeps its value with the heads of all units counted,
and the schematic holds the same units (design failure note "Reference low
from the resistor units' heads").

The core mirror's Mpa, Mpb and Mpc (doublets of 6 um fingers at L = 2 um)
run a b c c b a on shared VDD contacts between dummies, and its three
branches share one centroid. The core amplifier's pair Mo1 and Mo2 (lvt,
10 um fingers at L = 2 um) and the error amplifier's pair Me1 and Me2
(5 um fingers at L = 1 um) are each interleaved A B B A between dummies,
and Me5, Mnb and Mo5 also have a dummy at each end. The loads are not
interleaved. Me3 and Me4 stand side by side across a break in the
diffusion with a dummy at each outer end, and Mo3 and Mo4 stand side by
side at the end of the core mirror's strip without dummies. Mpt, the
fourth branch of the core mirror, has a separate strip with one dummy.

11. Probe labels
----------------

A probe label is text on met3 at a riser of an inner net, with no port. It
makes the project's extraction name the net as the schematic does, so
benches read the net by its schematic name. The labels that benches read
are listed below.

.. list-table::
   :header-rows: 1

   * - cell
     - label
     - net
     - read by
   * - gm_lin_n, gm_lin_p
     - tap1, tapc
     - taps of the -1 and the -18/14 amplifier
     - im3, model_blocks
   * - gm_lin_n, gm_lin_p
     - amp1, ampc
     - outputs of the two amplifiers
     - startup
   * - gm_lin_n, gm_lin_p
     - sum1, sumc
     - inputs of the two amplifiers
     - stability, through the open views that mk/sections.py cuts at
       these nets
   * - vddi_reg
     - ref
     - bandgap reference
     - blk_vddi_reg_row, blk_vddi_reg, startup
   * - vddi_reg
     - pg
     - core amplifier's output, gate of the core mirror
     - stability, through the open view that mk/sections.py cuts at PG

buf (d1, tail), out_sf (n1, pb, g), out_hold (holdb, vmf) and hold_sw
(holdb) carry probe labels on further inner nets. No sign-off bench reads
them. The block benches that read d1, tail, n1, pb and vmf (mk/xschem.mk)
run on the schematic netlists.

12. Extraction
--------------

The benches simulate the project's own extraction of each drawn cell
(``extracted`` in each configuration), which ``make layout`` writes with
layout/pex.tcl. Magic extracts all wiring capacitance, with no threshold.
ext2spice merges the fingers of each transistor that share all four nets
and their sizes into one instance with M, and the kit's mult is set to the
same count, so that the merged device draws the mismatch of its whole area
(design failure note "Merged fingers drew one mismatch"). Dummy devices
stay in the netlist with all terminals on the net they are tied to. No
wire resistance is extracted. The ports take the order of the cell's LVS
schematic, and make stops if the extracted .subckt line differs from it.

Each gm_lin cell keeps 118 instances of the 362 that signoff's extraction
gives, of which 76 are resistor units, and the filter runs about four
times faster. A 0.4 us im3 transient at tt took 23 s against 68 s, with
OUT, X and the taps equal to 1e-10 V (a copy of the im3 deck of
``signoff sim`` at tt, cut to 0.4 us and one IREF step, on both netlists
before commit e4fc3c4). signoff checks that the netlist matches the
schematic and holds at least half of Magic's capacitance, and both gm_lin
cells carry the same 2,025 fF of wiring as signoff's extraction.

signoff/hpf.toml simulates all leaves of the section from this extraction.
The stability bench opens its loops on views that mk/sections.py cuts from
the extractions of gm_lin_n, gm_lin_p and vddi_reg at the labelled nets
SUM1, SUMC and PG. The gates on each such net move to a separate port, and
the wiring stays on the amplifier's side.

13. Sign-off
------------

signoff checks each drawn cell for DRC in the kit's KLayout deck and in
Magic's full rules, and for LVS with Magic and Netgen against the
schematic that mk/lvs.py writes. It then runs the benches of the cell's
configuration on the project's extraction at tt, slow_cold and fast_hot.

The leaves are signed off by signoff/blk_bias.toml, signoff/blk_signal.toml
and signoff/blk_vddi_reg.toml, which ``make test`` runs. In the CI run of
commit f622596 (``.ci/run`` in a fresh clone, 2026-12-25) all three ended
SIGNOFF PASS, with zero DRC errors in both decks and an LVS match for each
cell. Their rows are listed below
with the worst figure of the three corners, its corner and the range over
the three.

.. list-table::
   :header-rows: 1

   * - row
     - cell
     - condition
     - limit
     - worst
     - range
   * - bias_mirror
     - bias
     - one unit's tail copy (W = 40 um, L = 1 um, drain at 0.5 V) on NB
       against IREF, 92 uA
     - -3 to 3 %
     - -1.82 % (fast_hot)
     - -1.82 to -1.75 %
   * - cas_bias_margin
     - cas_bias
     - NCAS - VM, NB from a tail diode at 92 uA
     - 0.15 to 0.35 V
     - 0.187 V (slow_cold)
     - 0.187 to 0.280 V
   * - vm_replica_z10
     - vm_replica
     - impedance of VM at 10 MHz
     - at most 800 ohm
     - 694 ohm (slow_cold)
     - 516 to 694 ohm
   * - buf_gain
     - buf
     - gain at 10 MHz from 4 kohm into two gm_lin input strings and
       50 fF
     - 0.80 to 0.92
     - 0.881 (slow_cold)
     - 0.842 to 0.881
   * - out_sf_gain
     - out_sf
     - gain at 10 MHz from 4 kohm into the next section's input at the
       4 MHz setting
     - 0.97 to 1.03
     - 1.0073 (slow_cold)
     - 1.0061 to 1.0073
   * - out_hold_feedthrough
     - out_hold
     - X to SFIN at 10 MHz in hold, SFIN loaded with 0.17 pF
     - at most -40 dB
     - -55.4 dB (fast_hot)
     - -56.7 to -55.4 dB
   * - hold_sw_ron
     - hold_sw
     - largest on-resistance of the X and Y switches, VMH 0.8 to 1.2 V
     - at most 1500 ohm
     - 1115 ohm (slow_cold)
     - 155 to 1115 ohm
   * - vddi_reg_vm
     - vddi_reg
     - VM of a replica on the regulator's VDDI, loaded by three replicas
       and the six inverter amplifiers
     - 0.95 to 1.12 V
     - 0.969 V (slow_cold)
     - 0.969 to 1.088 V

The benches hold each leaf in a fixture of kit devices and sources, not
among its drawn neighbours. In signoff/blk_bias.toml each corner sets VDDI
and VM to the regulator's levels (1.514 and 1.053 V at tt, 1.618 and
0.974 V at slow_cold, 1.376 and 1.089 V at fast_hot). The benches of
signoff/blk_signal.toml hold VM at 1.0 V and make NBF with 10 uA into a
kit-device diode of Mf's schematic size. signoff/blk_vddi_reg.toml loads
the extracted regulator with extracted replicas and with the schematics of
the six inverter amplifiers, which are drawn only inside gm_lin.

``signoff run signoff/gm_lin.toml`` checks gm_lin_n and gm_lin_p in the
same way against the schematic that mk/lvs.py writes from
spice/gm_lin_*.spice and the amplifier and unit netlists, and runs the
gm_lin bench, whose IREF search runs the whole section with the other
leaves extracted. The CI run of commit f622596 ended SIGNOFF PASS with the
figures below.

==========================  ===========================
figure                      value
==========================  ===========================
DRC errors                  0 (both cells)
LVS                         match (both cells)
wiring capacitance          2,025 fF (each cell)
gm_lin IM3, limit -47 dBc   -63.0 (tt), -60.6 (slow_cold), -59.5 (fast_hot) dBc
planted fault layout_cross  caught by lvs
==========================  ===========================

14. Checks not run
------------------

No mismatch was simulated on the drawn leaves, as signoff notes for each
of the three runs of section 13. None of the arrangements of sections 3 to
10 has therefore been checked by a mismatch simulation of its cell. The
antenna rules were not run, as signoff also notes, nor the density rules,
which signoff runs only on cells marked for them. No wire resistance is
extracted, by layout/pex.tcl or by signoff. The match between cells (Md
with the units' tails, Mf with the copies of NBF, vm_replica with the
amplifiers' inverters) lies outside the block benches, and only the
section's benches exercise it.

15. Section assembly
--------------------

layout/hpf.tcl reads the leaves' GDS, places them, draws C1, C2, R1 and
the lead resistor, and wires the section. The section is 297.6 x
325.6 um (96,901 um2, 0.097 mm2), shown below, made from its GDS by
``make layout-plot``.

.. image:: plots/hpf_layout.png

The leaves stand in three rows with channels of 4 um between them, which
carry the met2 supply trunks, VSS low and VDD high in each. Gb and Gc,
the two transconductors that drive X, make the bottom row. The middle row
holds Ga, C1 and the cells that X drives (the three buffers, hold_sw and
out_hold). The regulator, the output follower, bias, cas_bias and the
replicas make the top row. The leaves keep met1 to met3 and their MIMs,
and the section's own wiring runs vertically on met4 and horizontally on
met5, so that two nets cross on different layers. The script keeps every
shape it draws with its net and stops if two nets come closer than the
layer's spacing.

The passives are placed as follows.

==============  ==========================================================
device          placement
==============  ==========================================================
C1 (70 x 70)    between Ga and the X cells, over bare substrate, with X on
                the top plate and IN1 on the bottom plate (design failure
                note "C1 drawn with its plates the wrong way")
C2 (65 x 65)    over the regulator's pnp and resistor arrays, which use no
                metal above met2; its bottom plate is VSS and shields them
                from YLEAD
R1              silicided poly, 5 x 15.6 um, in the strip above C1
lead resistor   res_high_po 5.73 x 40 um, lying in the same strip, YLEAD
                at its left head and Y at its right
==============  ==========================================================

X runs from the two X transconductors along met5 into C1's top plate and
from the plate's right side on met4 to the buffers, out_hold and hold_sw.
BA, which follows X, is the only net that crosses C1 on met5. Y runs
along met5 just above C1 and up the strip to the lead resistor and buffer
B. X and Y are each about 150 um long. PD runs only between bias and the
regulator, and HOLD from the right edge to out_hold and hold_sw, so
neither comes near X or Y. Magic extracts a met4 to met3 overlap beside
each MIM, 418 fF beside C1 and 376 fF beside C2, which the response rows
below include.

The section is extracted from a flattened copy of its GDS, because
Magic's extraction of placed leaves handed the junction area of a whole
node to one device (design failure note "Junction area of whole nodes in
one device"). Its DRC and wiring failures are in the note "Section wiring
against the leaves' rails".

``signoff run signoff/hpf_layout.toml -j 2`` on the working tree of
2026-12-25 that the commit after b5e25e1 holds ended SIGNOFF PASS:
zero DRC errors in both decks, an LVS match, and the response of
the whole extracted section and its extracted load at the 4 MHz setting,
with IREF found by the filter's own search, as listed below. The planted
fault hpf_lead_short, a met1 strip across the lead resistor's heads, was
caught by LVS (Y and YLEAD merged).

===========  ===============  ===============
corner       gain error (dB)  peak error (dB)
===========  ===============  ===============
tt           +0.269           -0.095
slow_cold    +0.300           -0.129
fast_hot     +0.349           +0.152
===========  ===============  ===============

The filter's tune bench, whose section is wired by the schematic with the
same extracted leaves, reads +0.294 and -0.046 dB at tt. The section's
rows run at the three corners only, and neither ``make crossings`` nor
mismatch runs on the assembled section.
