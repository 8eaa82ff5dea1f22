Layout of the LNA
=================

The LNA is laid out whole by one Magic Tcl script, layout/lna.tcl, which reads every size and
pitch from layout/lna_params.tcl and its procedures from layout/lna_lib.tcl. Every transistor,
resistor and capacitor comes from Magic's device generators for the kit (``magic::gencell
sg13g2::...``), and no kit cell is used. ``make layout`` runs the script and then
layout/add_extblock.py, which adds EXTBlock (111/0) over every rppd body and head, because
Magic writes rppd without it.

The script draws any sizing that the sizer writes into the parameter file, not only the hand
sizes. Each device is given by its finger width, length and fingers per half, each resistor by
its segment length and segment count, and each capacitor by its count of 30 um x 30 um MIM units.
Everything that depends on these, from the capacitor grid to the strap positions, is computed
from the drawn geometry.

Floorplan
---------

From the top down:

* The PMOS row, in one n-well inside an n+ guard ring, with the 3 um vdd rail above it.
* A channel of twelve metal3 tracks between the rows, and seven more in its middle for the bias
  reference of the threshold and mix kinds. y, out and r have a track on each side, joined by
  metal4 straps, so that the drains of both rows reach their own track with short wires. The
  vdd track under the PMOS row is strapped to the vdd rail the same way.
* The NMOS row inside a p+ guard ring, with the 3 um vss rail below it.
* The grid of MIM units, the largest unit the generator draws, from the block's left edge, with
  the resistor strip (RB1, RB2, RB3, RREF and in the mix kind RREFV as straight 0.5 um rppd
  segments joined in metal2, bar 0) beside it. RF, one strip of the width the sizer picks (0.5, 1
  or 2 um), sits beside the PMOS ring's n-well next to the channel, so that in and y reach it
  directly. Its ends carry as many via2 and via3 as fit across the strip, 0.45 um apart, because
  the kit's interconnect technology file gives 9 ohm for each, against an RF of 100 to 400 ohm.

The core of each row is made of groups, and each group is mirrored about a vertical axis that
both rows share. Each transistor of a group is split into two halves, one generated unit each,
placed symmetrically about the group's axis. A tied-off dummy unit closes each end of the core,
and the reference's own devices follow at the right end of each row (next section):

=====  =====================================================  ==================================
Row    Inverter group, then auxiliary group                   Then, threshold and mix kinds
=====  =====================================================  ==================================
NMOS   dummy, M1, M1 | M4, M3, M3R, M3R, M3, M4, dummy        MS2, MS1, MR1, MR2, dummy
PMOS   dummy, M2, MB, MB, M2 | M5, M5R, M5R, M5, dummy        MS3, MB2, dummy
=====  =====================================================  ==================================

With the sizes now in layout/lna_params.tcl (attempt 4 in doc/attempts.rst) the block is
157.65 um x 111.14 um (17,521 um2, signoff's lna.area_um2 in the sign-off run of 377f3a8), with a
2 x 4 grid and the strip in two tiers.

The parameter file gives the groups (``nmos_groups`` and ``pmos_groups``, each device listed
outer end first). So M1 lies under M2 and y runs only as far as the wider of the two. M3, M4 and
M5 share the auxiliary group's axis, so out runs only over that group. Neighbouring groups sit
one unit gap apart in the row where they come closest. The NMOS auxiliary group may reach under
the PMOS inverter group, since each row's tracks serve only their own net's devices.

The common centroids that stay are those that set the block's ratios within a group: M3 against
M5 (the auxiliary pair), M3 against M3R (the replica), M3 against M4 (the cancellation) and MB
against M2 (the mirror that carries the block's current, MB's two halves side by side at M2's
axis). M1 and M3, which the first floorplan also centred on one axis, now sit in different
groups. Their ratio sets I3 from I1, and the sign-off's Monte Carlo samples the kit's local
mismatch, which is the same at any distance, but not a gradient across the block.

The first floorplan had a single group in each row (NMOS: dummy, M4, M1, M3, M3R, M3R, M3, M1, M4,
dummy; PMOS: dummy, M2, M5, M5R, MB, MB, M5R, M5, M2, dummy). Its split halves put M1 and M4 at
both ends of the row, so y, out and g4 spanned the whole row. With the sizes of 452988e drawn
both ways and extracted by signoff (``signoff run signoff/lna.toml --only pex``), the grouped
rows cut the capacitance at out from 108.7 to 86.5 fF, at g4 from 45.5 to 34.9 fF and at y from
285.5 to 269.0 fF. The tracks' own capacitance to ground changed little. What fell is the
coupling between neighbouring tracks that no longer run side by side, y to out from 17.3 to
3.3 fF and out to g4 from 11.7 to 6.5 fF. Most of y's capacitance is the metal of its 124
diffusion columns, which the floorplan does not change (doc/sizer.rst, section Wiring).

Ports in, out, vdd and vss are labelled on metal3 in the top cell, in that order, and so are the
inner nets y, r, g2, g4, g5 and vb, and in the threshold and mix kinds rx, ry and st. The
network's node X is the port in itself, so it has no label of its own. The inner labels name the
nets of the extracted netlist even when LVS fails, so the dc bench still finds M3R and M5R on r
with RF opened (doc/faults.rst).

The bias reference
------------------

The parameter file names the reference's kind (``reference``: supply, threshold or mix) and, for
the threshold and mix kinds, the sizes of the reference's own devices (``reference_devices``,
finger width, length and fingers of the whole device). The supply kind is the block as before,
with RREF from vb to vss. In the threshold and mix kinds RREF runs from rx to vss, and in the mix
kind RREFV joins vb to vss as a fifth chain of the strip.

The reference's devices are drawn whole, one generated unit each, beyond the right end of their
row's core and inside its ring, with a dummy of the outermost device's size after the last one.
The right end is the one nearer the resistor strip and farther from RF and the input. Both rows'
reference devices start together, one unit gap past the longer core, so the shorter row has an
empty stretch inside its ring.

======  =====  ===================  ===================
Device  Row    Drain, gate, source  Place, inner first
======  =====  ===================  ===================
MS2     NMOS   st, rx, vss          1
MS1     NMOS   vdd, st, ry          2
MR1     NMOS   ry, rx, vss          3
MR2     NMOS   vb, ry, rx           4
MS3     PMOS   st, vss, vdd         1
MB2     PMOS   ry, vb, vdd          2
======  =====  ===================  ===================

At the example lengths MS3, 10 um long, lies over all four NMOS devices and MB2 just beyond them,
over the NMOS row's last dummy, so st and ry stay within the reference's own 14 um. The channel
gains seven 0.4 um tracks between in and g2: rx, st_n, ry_n and vb_n, which the NMOS row reaches,
and vss_p, st_p and ry_p, which the PMOS row reaches. The split tracks are strapped in metal4 by
the same rule as y, out and r, with MR1 and MB2 placing the straps of ry, MS2 and MS3 those of st,
and MR2 and MB2 those of vb_n to vb. MS3's gate reaches vss through vss_p, which is strapped down
to the vss rail along MS3. The template writes these tracks only for the threshold and mix kinds.

The generator cannot draw MS3 cleanly at the kit's smallest width of 0.15 um. Below 0.3 um it
draws the diffusion as a dogbone, and from 0.15 um to 0.28 um the metal1 pads of the dogbone's
contacts sit 0.12 um from the gate's metal1 bar (M1.b asks for 0.18 um). At 0.29 um and 0.3 um
the unit is clean. Below a width of 0.44 um the script also widens each column's metal1 to
0.46 um, because the generator's 0.21 um pad there is under the Metal1 minimum area (M1.d). MS3
therefore needs a width of at least 0.29 um at L = 10 um.

We drew the three kinds and checked them with signoff's DRC and LVS
(``signoff run signoff/lna.toml --only drc,lvs``). The threshold and mix kinds were compared
with the xschem netlist of the supply block, its RREF line replaced by the reference's devices by
hand, in a copy of the project, because the generated schematic did not hold them yet. All three
are clean and match:

=========  ====================================================  =====  ==========
Kind       Reference                                             Grid   Area (um2)
=========  ====================================================  =====  ==========
supply     as in layout/lna_params.tcl                           2 x 4  17,697
threshold  tests/cases/reference_threshold.tcl, RREF 4 x 20 um   2 x 4  18,293
mix        as threshold, with RREFV 2 x 60 um                    3 x 3  19,362
=========  ====================================================  =====  ==========

Four further sets gave no error in the kit's KLayout decks and matched hand-edited netlists in
netgen with the kit's setup, once the tied-off dummies were dropped as signoff drops them. Three
reach the ends of the sizer's ranges (MB2 with 1, 3 and 4 fingers, MR1, MR2 and MS2 from 1 to
8 um wide, MS3 0.29 um and 0.3 um wide, RB1 from 100 to 300 um in 4 to 10 segments), and the
fourth has an NMOS core longer than the PMOS core (M1 with 70 fingers per half, M2 with 20).

How the layout follows the sizes
--------------------------------

The rows are the sizes themselves, since each unit is as long as its fingers. Their width and
height then set the rings, the channel's ends and the rails.

The capacitor grid fills a snake of cells, down the first column, up the second and so on, and
gives each capacitor one run of it, so that its units always touch. Neighbouring units of the
same net are bridged, the top plates in TopMetal1 and the bottom plates in metal5. Each
capacitor leaves the grid once, north from its leftmost unit in the top row, or, when it has none
there, west from the top unit of its leftmost column. A west exit takes a pair of metal4 lanes in
the gap beside that column, which widens from 0.8 um to 3.2 um, and by 2 um more for each further
exit in the same gap. So the script tries every order of the capacitors and keeps the narrowest
grid. A capacitor with no units, as CB may be, has neither units nor exit.

The strip stacks the resistor chains in tiers, and every chain end gets its own metal4 lane on the
half pitch. The script tries every row count of the grid and every split of the four chains into
tiers, and keeps the pair that gives the smallest bounding box together with the rows and RF.

The straps of a split track sit where the two devices it serves overlap in x, in each half row.
These pairs are M1 and M2 for y, M3 and M5 for out, M3R and M5R for r, and M4 with the PMOS ring
for vdd. A long overlap gets a strap every 10 um at most (strap_spacing), and without an overlap
the strap goes to the end of the PMOS device nearest the NMOS one. The script records every
metal4 column it draws, so RF and each strap move sideways to the nearest place that keeps the
metal4 space to all of them.

Before the reference's devices were added and MB moved to the row's middle, we checked the hand
sizes and two synthetic sets that span the sizer's ranges with signoff's DRC and LVS
(``signoff run signoff/lna.toml --only drc,lvs``), with the schematic edited to match each
synthetic set for its run only. All three are clean:

==========  =====================================================  ==========  =============
Set         Sizes                                                  Grid        Area (um2)
==========  =====================================================  ==========  =============
hand        the first block's hand sizes                            3 x 3       15,481
A           M1, M2 30 fingers per half at L = 0.13 um, 13 units    5 x 3       23,221
B           M1, M2 60 fingers per half at L = 0.18 um, 22 units,   6 x 4       38,025
            no CB, RB2 and RB3 as 20 segments of 25 um
==========  =====================================================  ==========  =============

Self-checks
-----------

Before it draws, the script checks its parameters. The reference's kind must be supply,
threshold or mix. The supply kind takes an empty ``reference_devices``, and the other two a size
for each of MB2, MR1, MR2, MS1, MS2 and MS3 and for nothing else. Every device needs a positive
finger width and length and a whole number of fingers, every resistor of the kind a positive
segment length and at least one segment, and C1 to C3 at least one unit each (CB may have none).
Every track that a device's terminal reaches must be in ``channel_tracks``. A resistor or a unit
count that the kind's circuit does not hold, or a list that does not read as names and counts or
sizes, stops it as well. RF's width must lie between 0.5 and 2 um on the 0.005 um grid, and no
other resistor may be given a width of its own, because the strip draws them at 0.5 um.

Before it writes the GDS, the script reads Magic's database and stops with exit status 1 and no
GDS when a check fails:

* Each guard ring must be present and closed. At the middle of each side the contact layer
  (psc or nsc) is selected as a chunk, and the chunk must span the whole side, so a gap anywhere
  along a side cuts it short. The messages are "guard ring missing: nmos" and "guard ring open:
  pmos" (and the same for the other ring).
* The groups share their axes: the centroids of M3's and M5's units, from the placed instances'
  bounding boxes, must lie within one finger pitch of M3 in x (0.68 um at the hand sizes), those
  of M1 and M2 within one of M1's, those of M4 and M3 within one of M3's, and MB's within one of
  its own of M2's.
* Each group stays together: no other unit may lie between M1's halves or between MB's, and only
  M3 and M3R between M4's. This stops M1 or M4 split to the row's ends, as the first floorplan
  drew them, whose centroids would still be on the axis.
* The parameters name as many groups in each row, none empty, and each device in exactly one
  group.
* Every capacitor must have as many units drawn as the parameters give it, and its units must
  form one group, each facing another across a gap too narrow for a further unit.
* Every resistor must have as many segments drawn as the parameters give it, and RF must be
  drawn as wide as its entry says ("resistor rf: drawn 0.500 um wide").
* In the threshold and mix kinds every reference device must be drawn ("reference device ms1
  missing"), and its outline must lie inside the diffusion of its row's guard ring ("reference
  device mb2 outside the pmos ring"). In the supply kind none may be drawn ("reference device mb2
  drawn in the supply kind").

A Tcl error anywhere, reading the parameters included, also ends the run with status 1, because
Magic otherwise carries on and exits 0. tests/test_layout_checks.py plants each fault with a
patch on a copy (tests/faults). Among them are one unit or segment fewer and one more than the
parameters, a capacitor split in two, a reference device left out and reference devices drawn in
the supply kind. The test moves M5's group by 0.9 and by 1.1 of M3's finger pitch, M1 and MB by
0.9 and 1.1 of their own, M4 by 0.9 and 1.1 of M3's, and MB2 to 0.05 um inside and outside the
PMOS ring (tests/cases), to hold these limits from both sides. It holds the unit counts at their
limits from both sides too. It draws group plans that break each grouping rule (MB, M1 or M4
split by another device, the single-group rows of the first floorplan, a device left out or
named twice, an empty group, rows with different group counts) and two that keep them. It draws
the threshold and mix kinds from the committed parameters with the lines of
tests/cases/reference_threshold.tcl and reference_mix.tcl appended. A sweep
(tests/cases/capacitor_plans.tcl) plans the grid for every unit count in the sizer's ranges at
six row counts, 5,744 plans in all. It checks that each capacitor's units touch, that each has
its own exit and lane, and that the narrowest plan does not depend on the order in which the
counts are given.

Parasitics
----------

signoff extracts the layout with Magic (parasitics "rc") and simulates every row on that netlist.
The wiring costs the block most of its bandwidth. The figures below come from the hand sizes
with the straps at fixed positions, before the layout followed the sizes, and have not been
measured again since. In the first layout, with 0.3 um tracks and 1 um rails, the bandwidth at
tt fell from 876 MHz on the schematic to 535 MHz. Wider tracks (1.2 to 1.6 um for in, y and
out), 3 um rails with via arrays, and a track order that puts y next to each row brought it to
567 MHz (``signoff run signoff/lna.toml``, ac bench at tt).
What remains is mostly capacitance at y: 88 fF to vss and 73 fF to vdd from the drain and
source wiring of M1's 100 and M2's 80 fingers, which the sizer has to carry in its model of the
inverter. The extracted resistance from a port to the device pins was about 10 ohm (median)
on in, y and out and 7.5 ohm on the sources of M1 and M2. The capacitances and resistances in
this paragraph were read from the extracted netlist of those runs (the capacitors summed by net
pair, and each net's resistor network solved from its port label to each device pin) by a
throwaway script that is not kept. The bandwidths are signoff's own figures.
