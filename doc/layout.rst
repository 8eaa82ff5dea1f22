Layout of the LNA, v0
=====================

The LNA is laid out whole by one Magic Tcl script, layout/lna.tcl, which reads every size and
pitch from layout/lna_params.tcl and its procedures from layout/lna_lib.tcl. Every transistor,
resistor and capacitor comes from Magic's device generators for the kit (``magic::gencell
sg13g2::...``); no kit cell is used. ``make layout`` runs the script and then
layout/add_extblock.py, which adds EXTBlock (111/0) over every rppd body and head, because
Magic writes rppd without it.

Floorplan
---------

The block is 114.3 um x 136.6 um (15,604 um2, signoff's lna.area_um2). From the top down:

* The PMOS row, in one n-well inside an n+ guard ring, with the 3 um vdd rail above it.
* A channel of twelve metal3 tracks between the rows. y, out and r have a track on each side,
  joined by metal4 straps at fixed x positions, so that the drains of both rows reach their
  own track with short wires.
* The NMOS row inside a p+ guard ring, with the 3 um vss rail below it.
* A 3 x 3 grid of 30 um x 30 um MIM units (C1 four, C2 two, C3 two, CB one), the largest unit
  the generator draws, with the resistor strip (RB2, RB3, RREF and RB1 as straight 0.5 um rppd
  segments joined in metal2, bar 0) beside it. RF, a single 1 um segment, sits beside the PMOS
  ring next to the channel, so that in and y reach it directly.

Both rows are mirrored about one vertical axis. Each transistor is split into two halves, one
generated unit each, placed symmetrically about the axis, with a tied-off dummy unit at each end:

=====  =======================================================================
Row    Units, left to right
=====  =======================================================================
NMOS   dummy, M4, M1, M3, M3R, M3R, M3, M1, M4, dummy (M4 at L = 0.13 um, the rest 0.30 um)
PMOS   dummy, MB, M2, M5, M5R, M5R, M5, M2, MB, dummy (MB and M2 at 0.18 um, M5 and M5R 0.42 um)
=====  =======================================================================

So every device has its centroid on the axis: the M1/M3 mirror, the M3/M3R replica, M3 and M4,
MB and M2, M5 and M5R, and M3 against M5 (the common centroid of the auxiliary pair).

Ports in, out, vdd and vss are labelled on metal3 in the top cell, in that order, and so are the
inner nets y, g2, g4 and g5. The architecture's node X is the port in itself, so it has no label
of its own.

Self-checks
-----------

Before it writes the GDS, the script reads Magic's database and stops with exit status 1 and no
GDS when a check fails:

* Each guard ring must be present and closed. At the middle of each side the contact layer
  (psc or nsc) is selected as a chunk, and the chunk must span the whole side, so a gap anywhere
  along a side cuts it short. The messages are "guard ring missing: nmos" and "guard ring open:
  pmos" (and the same for the other ring).
* The centroids of M3's and M5's units, from the placed instances' bounding boxes, must lie
  within one finger pitch of M3 (0.68 um) in x.

A Tcl error anywhere also ends the run with status 1, because Magic otherwise carries on and
exits 0. tests/test_layout_checks.py plants each fault with a patch on a copy (tests/faults) and
moves the PMOS row by 0.9 and by 1.1 finger pitches (tests/cases) to hold the centroid limit from
both sides.

Parasitics
----------

signoff extracts the layout with Magic (parasitics "rc") and simulates every row on that netlist.
The wiring costs the block most of its bandwidth. In the first layout, with 0.3 um tracks and
1 um rails, the bandwidth at tt fell from 876 MHz on the schematic to 535 MHz; wider tracks
(1.2 to 1.6 um for in, y and out), 3 um rails with via arrays, and a track order that puts y
next to each row brought it to 567 MHz (``signoff run signoff/lna.toml``, ac bench at tt).
What remains is mostly capacitance at y: 88 fF to vss and 73 fF to vdd from the drain and
source wiring of M1's 100 and M2's 80 fingers, which the sizer has to carry in its model of the
inverter. The extracted resistance from a port to the device pins is now about 10 ohm (median)
on in, y and out and 7.5 ohm on the sources of M1 and M2. The capacitances and resistances in
this paragraph were read from the extracted netlist of those runs (the capacitors summed by net
pair, and each net's resistor network solved from its port label to each device pin) by a
throwaway script that is not kept; the bandwidths are signoff's own figures.
