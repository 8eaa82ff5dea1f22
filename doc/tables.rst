gm/ID tables
============

The sizer takes every device property from tables that lomnas builds from the kit's own models,
so that no simulator runs inside the sizing loop. ``lomnas tables`` (``make tables``) writes one
table per device and corner into build/tables/, for example build/tables/sg13_lv_nmos_ss_hot.csv.
The tables are build output of about 83 MB and are not committed. Two small excerpts at tt, one
length each, are committed in tests/cases/ for the unit tests, written by
tests/cases/make_table_excerpt.py.

Operation
---------

Each corner is one ngspice process. Its deck (lomnas/templates/tables.sp.j2) loads
cornerMOSlv.lib once for the corner's process, sets the corner's temperature, and places all ten
lengths of both devices side by side, each W = 12 um in 4 fingers of 3 um, the finger width of
the LNA's devices. The nmos gates, drains and bulks share three sources. The pmos nodes follow
them through unity-gain controlled sources of opposite sign, so one sweep serves both devices. At
each (VDS, VSB) point the deck sweeps VGS in a dc analysis, saves the PSP operating-point values of
every device and writes them to a raw file of its own, which lomnas reads with spicelib.

The corners run in parallel, as many at a time as the process has cores, each in its own folder
with one ngspice thread. A corner fails when ngspice cannot start, exits with an error or prints
one, when it dies on a signal, when a raw file is missing or unreadable, when a sweep holds other
VGS points than the grid, or when a derived value is not finite. The first failure kills the
running corners and keeps the waiting ones from starting. The command then exits with the
corner and the reason, and writes no table. The run folders are kept for the log. The tables are
moved into place only when every corner is whole.

Grid
----

========  ===============================================
Axis      Points
========  ===============================================
L         0.13, 0.15, 0.18, 0.25, 0.3, 0.35, 0.42, 0.5, 0.7 and 1.0 um
VGS       0 to 1.26 V in 10 mV steps (127 points)
VDS       0.1, 0.2, 0.3, 0.45, 0.6, 0.75, 0.9 and 1.26 V
VSB       0 to 0.9 V in 0.15 V steps
========  ===============================================

The lengths include those of the hand-sized LNA (0.13, 0.18, 0.3 and 0.42 um). The follower M4 has
its source at OUT, 0.65 to 0.8 V, which is why VSB reaches 0.9 V. For the pmos every voltage is a
magnitude (VSG, VSD, VBS). A table holds 71,120 rows.

Columns
-------

=========  =======  ===========================================================
Column     Unit     Definition
=========  =======  ===========================================================
ID/W       uA/um    channel current per width
gm/ID      1/V
gm/gds     V/V      intrinsic gain
fT         Hz       gm / (2 pi Cgg)
Cgg/W      fF/um    intrinsic gate capacitance plus both overlaps
Cgd/W      fF/um    intrinsic gate-drain capacitance plus the drain overlap
Cdb/W      fF/um    drain junction plus the intrinsic drain-bulk capacitance
VDSsat     V        the model's saturation voltage
gamma               Sid / (4 k T gm), with T the corner's temperature
=========  =======  ===========================================================

The first line of every table names its generator, the kit with the revision of the MOS models
and a digest of the three model files, the corner with its process and temperature, and the
device. The second line gives the units, and the third the column names.

Corners
-------

========  =======  ===========
Corner    Process  Temperature
========  =======  ===========
tt        tt       27 C
ss_hot    ss       70 C
ff_hot    ff       70 C
ss_cold   ss       0 C
sf        sf       27 C
fs        fs       27 C
========  =======  ===========

The corners are read from signoff/lna.limits.toml, so a corner added there gets its tables too.

Lookup
------

``lomnas.lookup.Table.read`` parses a table strictly. A missing file, a first line of another kit,
device or corner, a changed header, a garbled row or a grid with a point missing or repeated stops
it with the file and the line. Given the kit's identity (``lomnas.kit.identity``), it also refuses
a table built from other model files. ``at_vgs(quantity, L, VGS, VDS, VSB)`` interpolates linearly
in VGS, VDS and VSB. ``at_gmid(quantity, L, gm/ID, VDS, VSB)`` first finds, on each neighbouring
grid line, the VGS at which gm/ID takes the asked value on the branch past its peak, and then
blends those lines. Between two lengths both interpolate on log L and log value, because current
density, fT, gm/gds and capacitance follow powers of L (a quantity that is not positive at both
lengths is blended linearly on log L). A request outside the grid raises an error naming the
device, the corner, the coordinate, its value and the grid's range. Nothing is extrapolated.

Linear interpolation in L would be poor. Against sweeps made at 0.7 um, a comparison run on the
first grid of six lengths put fT 27 to 33 % high there, halfway between 0.5 and 1.0 um. With ten
lengths and log-log interpolation, a test compares lookups at 0.16, 0.21, 0.6 and 0.85 um with
sweeps made at those lengths, at gm/ID of 8, 15 and 20 and VSB of 0 and 0.75 V, within 3 %. A
comparison run on the same sweeps found 1.9 % at worst (pmos gm/gds at 0.21 um).

Results
-------

Three runs of ``taskset -c 0,1 /usr/bin/time -v python3 -m lomnas tables`` at commit 817f415 took
31.4, 30.4 and 26.8 s, so the median is 30.4 s on two cores. Each run started 6 ngspice processes,
one per corner, two at a time, and gave the same 12 tables byte for byte (82.5 MB on disk). The
peak resident memory was 140 MB in lomnas itself. One corner's deck run alone under
``/usr/bin/time -v ngspice -b tables.sp`` (ss_cold) took 5.8 s and 17 MB, so with two corners at
a time the whole command needs about 175 MB (140 + 2 x 17 MB, added up, not measured at once).
By default lomnas runs as many corners at once as it has cores, and on more cores its own memory
grows with them.

Some design points at tt, VDS = 0.6 V and VSB = 0 (magnitudes for the pmos), looked up in the
tables of the first of those runs:

==============  ======  =====  =======  ========  ======  =====
Device          L (um)  gm/ID  ID/W     fT (GHz)  gm/gds  gamma
==============  ======  =====  =======  ========  ======  =====
sg13_lv_nmos    0.13    10     22.4     27.2      18.1    0.81
sg13_lv_nmos    0.13    15     5.82     11.7      16.4    0.82
sg13_lv_nmos    0.35    15     4.15     4.11      23.3    0.81
sg13_lv_nmos    1.0     15     1.77     0.68      32.6    0.78
sg13_lv_pmos    0.13    10     10.3     13.4      16.7    1.39
sg13_lv_pmos    0.13    15     3.46     7.10      19.3    1.29
sg13_lv_pmos    0.35    15     1.29     1.12      86.8    1.35
sg13_lv_pmos    1.0     15     0.49     0.16      199     1.37
==============  ======  =====  =======  ========  ======  =====

The pmos gamma is high because the kit's pmos model card sets the thermal-noise coefficient FNT
to 1.85 (fnto in the MOS parameter library), against 1.0 for the nmos. This matters for the noise
of M5 and M2.

The charts gmid_sg13_lv_nmos_tt.png and gmid_sg13_lv_pmos_tt.png in this folder show gm/ID against
ID/W and fT against gm/ID for every length. ``make plots`` draws them from build/tables.

Checks against second simulations
---------------------------------

The tests compare the tables with separate ngspice runs of one device and with theory:

.. list-table::
   :header-rows: 1
   :widths: 50 12 38

   * - Comparison
     - Tolerance
     - Result
   * - every column at one bias (L 0.13 um, VGS 0.6, VDS 0.6, VSB 0.3 V) of the tt excerpts
       against an operating point, the capacitances from ac gate and drain currents at 1 MHz
     - 1 %
     - met, nmos and pmos
   * - every column of the full tables at L 0.3 um, VGS 0.55, VDS 0.6, VSB 0.3 V, at every
       corner with its process and temperature, against the same operating point
     - 1 %
     - met, nmos and pmos
   * - every column of a reduced-grid build against the excerpts
     - 0.01 %
     - met
   * - gamma against a noise analysis at 3.16 GHz
     - 5 %
     - met, nmos and pmos
   * - fT against ``|h21| f`` at fT/20 in an ac run (the current gain's 1/f slope extrapolated)
     - 1 %
     - met, nmos and pmos
   * - fT against the frequency of unity current gain in an ac run
     - 10 %
     - met at L 0.5 um (nmos and pmos) and at L 0.13 um for the pmos; missed at L 0.13 um for
       the nmos (listed miss)
   * - gamma in weak inversion (gm/ID within 5 % of its peak) against n/2 from the table's own
       subthreshold slope, tt excerpts
     - 20 %
     - met for the nmos (about 14 % low); missed for the pmos, about 1.6 n/2 (listed miss), met
       for the pmos gamma divided by its FNT
   * - the same at every corner from the full tables, gamma divided by FNT
     - 20 %
     - met except for the pmos at ff_hot and sf, 0.79 at the top of the band (listed misses)
   * - gamma in strong inversion (gm/ID 5 to 10), tt excerpts
     - 0.6 to 1.5
     - met for the nmos (0.79 to 0.84); missed for the pmos, up to 1.58 (listed miss), met for
       the pmos gamma divided by its FNT

The fT miss is not an error in the table. The current gain of a device with its drain at ac ground
is (gm - jw Cdg)/(jw Cgg), and the capacitive part of the drain current (overlap and intrinsic
transcapacitance) lifts the unity-gain frequency above gm/(2 pi Cgg). Runs of the test's deck at
tt, VGS = VDS = 0.6 V and VSB = 0.3 V gave 7 to 12 % at L = 0.13, 0.25, 0.5 and 1.0 um, the most
(11.7 %) for the nmos at 0.13 um. Well below fT the same ac run gives ``|h21| f`` within 1 % of the
table. The pmos gamma misses come from its FNT. The weak-inversion misses at ff_hot and sf come
from the top of the 5 % band, which at those low-VT pmos corners is already moderate inversion
(0.84 deeper down). All stay in the tests as listed misses, marked xfail with their reason and
printed by ``make test``.
