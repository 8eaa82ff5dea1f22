The sizer and its invariants
============================

The sizer turns the specification and the gm/ID tables into a sized LNA: every transistor's
width, length and fingers, every resistor and every capacitor. It sizes the block with each of
the three kinds of bias reference and keeps the best (doc/reference.rst). ``lomnas size
specs/lna.toml`` runs it, and ``lomnas check design/lna`` measures the sized schematic with
ngspice against the invariants that the sizer relies on. ``make`` runs the sizer in place and
rebuilds every view from its output. ``make test`` runs it again into build/rebuilt, and
signoff's rebuilt check compares the two.

The specification
-----------------

specs/lna.toml gives the supply, the current budget, the source impedance, the band, the load,
the gain frequency, the targets and the crossings. Every value is a number and its unit with a
space between them ("700 uA"), every key is required, and the reader stops on the first wrong
key with the file, the line or key and what it expected. The band has to fit the benches. The ac
bench sweeps 10 MHz to 5 GHz, so the band and the bandwidth target must lie inside that sweep.
The band must also hold 300 MHz, where the noise bench prints the NF that the bench without M5
compares. ``[layout]`` names the wiring model and the recorded extracted figures by paths from
the project's root, which is the nearest folder above the specification (or else above the
working folder) that holds signoff/ and design/.

Overview
--------

The designer's choices are the variables of a search:

==================  ===================================================  ==========================
Choice              Meaning                                              Range
==================  ===================================================  ==========================
i_inverter          inverter current at tt                               80 to 450 uA
gmid1, l1           M1's gm/ID and length; they set X = Y                8 to 34 /V, 0.13 to 1 um
gmid2, l2           M2's gm/ID and length (MB takes M2's length)         8 to 34 /V, 0.13 to 1 um
i3, l3              M3's current and length (M3R takes M3's length)      80 to 450 uA, 0.13 to 1 um
gmid4, l4           the follower M4                                      4 to 18 /V, 0.13 to 1 um
gmid5, l5           M5 (M5R takes M5's length)                           8 to 34 /V, 0.13 to 1 um
rf                  RF at tt                                             100 to 3000 ohm
c1, c2, c3          30 um MIM units of C1, C2 and C3                     1 to 12, 1 to 12, 1 to 8
replica             M3R's fingers, each as wide as M3's                  2, 4, 6 or 8
mb_fingers          MB's fingers, each one of M2's unit fingers          4, 6 or 8
gmid_r1             MR1's gm/ID (threshold and mix kinds)                8 to 34 /V
==================  ===================================================  ==========================

Lengths are the lengths of the tables' grid, so that every lookup lies on a tabulated length.
RF is the narrowest rppd strip of 0.5, 1 or 2 um width that is at least 0.5 um long, and the
other resistors are 0.5 um wide.

The ranges are wide enough that the kit or the layout, not the search, sets every end that a
result can reach:

* L runs from 0.13 um, the kit's shortest low-voltage device, to 1 um, the longest tabulated
  length.
* gm/ID ends at 34 /V, above the highest gm/ID in the tables (33.4 /V, the pmos at L = 1 um and
  tt), so a choice past a device's peak ends in a lookup error and the kit sets the top.
* RF starts at 100 ohm. The shortest strip, 0.5 um, at the widest width the layout draws,
  2 um, is 99.6 ohm at tt.
* A coupling capacitor is at least one 30 um MIM unit (1.35 pF), because the layout's grid
  draws whole units.
* MB is 4 to 8 of M2's unit fingers. An MB of one finger, mirrored 1:58 into M2, spread the
  block's current by 35 uA (one sigma) under mismatch.

``lomnas size`` writes the choices that sit on an end of their range into design/lna/sheet.md.
For the block of record (81110c1) this is l5 = 0.13 um alone, the kit's shortest device. A first
sizing with these ranges, with the solves at 1 uV and not committed, also put C2 and C3 at one
unit each, the layout's smallest capacitor.

Operation
---------

Sizing at tt (``size_design``):

#. M1's gm/ID gives X, iterated with VDS1 = X. M2's gm/ID gives its VSG at VDS2 = VDD - X.
   Both carry the inverter current, which gives W1 and W2.
#. M4's gm/ID gives OUT = VDD - VGS4, iterated with M4's body at vss (VSB4 = OUT). M3's
   gm/ID follows from X, its length and VDS3 = OUT, because its gate sits at X.
#. The cancellation step solves for the split I5/I3 that meets
   (gm3 + gm5)/gm4 = 1 + RF/RS with I4 = I3 - I5. It comes before any width that depends on
   the split, and a choice that no split satisfies ends with the message "cancellation
   condition (gm3 + gm5)/gm4 = 1 + RF/RS cannot be met".
#. W3, W4 and W5 follow from the currents and the tables' ID/W. M3R is the chosen number of
   M3's fingers, and M5R carries M3R's current at M5's VSG. M2's finger is as wide as carries
   2 uA at tt (1 to 4 um), and MB is 4, 6 or 8 of those fingers, centred in the PMOS row. The
   reference's own devices and resistors follow from its kind (doc/reference.rst).
#. RB2 and RB3 are sized so that the real part of the gate node's impedance,
   1/(w^2 C^2 RB), stays under 5 ohm at 100 MHz, with C the coupling capacitor plus the gate's
   own capacitance. RB1 keeps C1's high-pass a decade below the band, since its noise is
   cancelled. With a threshold loop it is also long enough to slow g2's charge on a supply ramp
   (doc/reference.rst).
#. Every width becomes an even number of fingers of 1 to 4 um, every resistor a length of
   rppd (RF one strip of 0.5, 1 or 2 um width, the others at 0.5 um in segments of at most
   25 um in the layout), every capacitor a count of 30 um units.

Prediction at each corner (lomnas/model.py). The DC operating point is solved from the drawn
sizes, one node at a time: the bias reference (MB against RREF, or the threshold loop), X of the
inverter, the replica node r and OUT, where M3 carries M4 and M5. The threshold loop is solved
in MB's VSG, which gives the loop current directly. Away from tt the running state is first
looked for within a factor of 1.4 of the loop current at tt. A look between an eighth of the
current as sized and 1.6 times it, and then a scan of the current in steps of 1.6 from that
eighth and from 10 nA, find the step that holds it otherwise. Brent's method solves it to
0.1 nV in MB's VSG. The passives come from a small ngspice run at each corner's resistor and
capacitor section and temperature. It measures two lengths of the kit's rppd at each of RF's
widths, which give the end resistance and the resistance per um, and one cap_cmim unit. The
small-signal model then stamps every device's gm, gds, gmb (M4, from the tables' current
against VSB) and capacitances, every resistor and capacitor, and the floorplan's wiring
(section Wiring), into the node equations of X, Y, g2, g4, g5, r, vb and OUT. It solves them at
each frequency.

The equations cited here are numbered as in the LNA paper, "A 0.01-to-2.6-GHz Two-Fold Current
Reuse Dual Noise-Canceling LNA Achieving 6.8-K Noise Temperature for Quantum Applications" (the
paper below). From the operating point the sheet prints closed forms: Rin from equation (2)
with ro = 1/(gds1 + gds2), the Miller input capacitance at X, the coupling factors through C1,
C2 and C3, Gout and Cout at OUT, and G_core of equation (8).

The noise factor is split as the paper splits it, F = 1 + F1 + F2 + F_RF, with the uncancelled
gate feeds added and reported on their own:

=======  ==================================================================
Term     Sources
=======  ==================================================================
f1       M1 and M2, and RB1 with the reference node vb (MB, RREF)
f2       M3, M4 and M5
f_rf     RF
f_rb2    RB2, with the replica node r (M3R, M5R) that feeds it
f_rb3    RB3 at M4's gate
=======  ==================================================================

Each source's noise current is 4 k T gamma gm for a transistor or 4 k T/R for a resistor, at
the corner's temperature. The tables' gamma already holds the paper's gamma/alpha. Each term is
its output noise over that of a 50 ohm source at T0 = 290 K. G_core is referred to node X, as
in equation (8), and every term divides by the source-plane transconductance
G = G_core Zin/(Zin + RS), which at a match is G_core/2. Read with G_core in place of G,
equation (6) would understate F2 by a factor of four. With ideal devices (no capacitance, no
output conductance) the terms reduce to equations (5) to (7) with G = G_core/(1 + gm12 RS), and
tests/test_model.py holds that.

Wiring
------

The sizer predicts the extracted block, not the schematic. lomnas/floorplan.py lays the rows out
as layout/lna.tcl draws them. It renders the layout parameters from the template that the views
write (lomnas/templates/lna_params.tcl.j2), and follows the script's unit geometry (finger pitch
L + 0.38 um, a unit gap of 1.6 um, the groups and their shared axes, the channel tracks in their
order and widths). From that it places every unit and every track, and runs a metal2 column from
every diffusion column to its track. The area estimate takes the rows' width from the same
floorplan (section The search).

lomnas/wiring.py turns the floorplan into a capacitance between each pair of the network's nets
(in, y, out, g2, g4, g5, r and vb), and between each net and the supplies, which the network
takes as AC ground. The sizer stamps every pair into its node equations at every corner, and
specs/lna.toml names the model (``[layout] wiring``). Each pair has an offset and a coefficient
for each of its measures:

=============================  ===================================  ===========================
Pairs                          Measures                             Why
=============================  ===================================  ===========================
y, out, r, vb to ground        the sidewall of the net's diffusion  a drain column's metal runs
                               columns: the sum over its columns    beside the supplies' source
                               of (column length to its track + W)  columns one finger pitch
                               over (pitch - 0.2 um)                away, over its whole length
in to ground                   the MIM units of C1, and of C2       the plates on in, to the
                                                                    substrate
g4, g5 to ground               the units of C3, of C2               the same on g4 and g5
in-y, y-g2, in-out, out-g5,    the width of M1, M2, M3, M5, M4,     a device's gate and drain
out-g4, in-r                   M3R                                  (or source) join the pair
in-g5, in-g2, y-g4             the units of C2, C1, C3              the coupling capacitors
g2 to ground, and every other  none: the offset alone               RB1's lanes, the tracks'
pair                                                                neighbours in the channel
=============================  ===================================  ===========================

``lomnas wiring fit`` takes several extracted netlists, each with the sizing it drew. It fits
each pair's offset and coefficients by non-negative least squares (scipy's nnls) to that pair's
capacitance in them, so a pair needs one netlist more than it has measures. The netlists are the
ones that signoff simulates (build/signoff/lna/netlists/lna.spice, the capacitors of Magic's
first extraction, summed by net over each net's pieces). design/lna/wiring.toml was fitted to
four: the sizes of 452988e drawn with the grouped rows (``signoff run signoff/lna.toml --only
pex``) and runs A, B and C of attempt 4 (doc/attempts.rst, with C the whole run at 307d3d3).
``lomnas wiring compare`` sets the model beside any other extracted netlist. The wiring's
resistance is not in the model.

The model took three steps, each checked on the next sizing:

* The first took the finger width on a net as its ground measure and a single coefficient from
  the netlist of 452988e. On run A it predicted 194 fF from y to ground where the extraction
  found 257 fF. That sizing moved M1 and M2 to L = 0.15 um, whose pitch of 0.53 um leaves
  0.33 um between columns, against 0.53 um at L = 0.35 um.
* The second measured the sidewall, which holds the space. Fitted to the same netlist, it put y
  within 0.6 % on run A's netlist. Runs B and C were sized with it. On run C it was within 5 %
  at y, out and r, but 79 % high at g2 and 29 % high at in. Run C drew C1 with 5 units, and g2's
  capacitance to ground, counted per unit of C1, came out 62.0 fF in the extraction against
  161 fF in the model. Across the four netlists g2's capacitance to ground stayed between 51 and
  64 fF for C1 of 2 to 5 units, so it is RB1's lanes and g2's track rather than C1's plate. The
  capacitance of in grows by about 10 fF per unit of C1 and 26 fF per unit of C2.
* The third, the model of record, gives every pair an offset and fits it by least squares to all
  four netlists, with C1 and C2 as separate measures at in and the offset alone at g2. Run D,
  the block of record, was sized with it and is its check:

=====  ========  ============  ==========
Net    Model fF  Extracted fF  Difference
=====  ========  ============  ==========
in     145.1     139.9         +3.7 %
y      237.3     231.8         +2.4 %
out    79.5      77.7          +2.3 %
g2     107.3     105.4         +1.8 %
g4     35.0      33.8          +3.5 %
g5     53.6      47.0          +14.0 %
r      29.5      28.5          +3.4 %
vb     43.3      40.5          +7.0 %
=====  ========  ============  ==========

Each net's total is the sum of its pairs (``lomnas wiring compare`` on run D's netlist from the
whole ``signoff run signoff/lna.toml`` at 377f3a8). The largest pairs agree within 7 % (in, y,
out, g2, g4 and g5 to ground, in-y, in-g2, y-g2). The small ones that have their offset alone
scatter more: g2-g5 is 13.0 against 9.5 fF, and g5-vb 7.8 against 5.2 fF.

The sheet (design/lna/sheet.md, section Predicted against extracted) sets the sizer's gain,
upper -3 dB frequency and S11 at tt and ss_hot beside those of the recorded sign-off run
(design/lna/extracted.toml, written by ``lomnas extracted`` from signoff's values), with the
tolerances of 1 dB, 10 % and 1.5 dB.

The search
----------

scipy's differential evolution runs over the choices, 80 generations of 8 candidates per
choice, and then a Nelder-Mead polish of at most 400 evaluations of the continuous choices with
the lengths and capacitor units held. Each kind of bias reference is searched from seeds 1, 2
and 3 (``--seeds`` sets others). The nine searches run on as many worker processes as the job
may use (``--jobs``), and each kind keeps its best. One run depends on its seed. On the first
sizer, single runs from seeds 1, 2 and 3 left the match and the bandwidth at -21, -18 and -13 %
of margin.

The search ran 40 generations until the wiring model came in. With the model, the threshold
kind's worst margin of the current, S11, gain and bandwidth came out at -19.6 % from seeds 1, 2
and 3 at 40 generations, -14.9 % from seeds 4, 5 and 6 at 40 generations and -13.5 % from
seeds 1, 2 and 3 at 80 generations (``lomnas size specs/lna.toml --reference threshold``, on the
working tree before the commit of attempt 4). The search therefore runs 80 generations now,
which doubles the sizer's time. Each candidate is predicted at the corners where its rows bind:

==================  ============================================
Row                 Points
==================  ============================================
supply_current      the six corners (ff_hot draws most)
saturation_margin   the six corners
follower_share      the six corners and the crossings at 1.14 V (specs/lna.toml)
follower share      tt and ss_hot, I4/I3 less three sigma of mismatch
under mismatch
supply current      the six corners, the current plus three sigma of MB against M2 and of
under mismatch      the reference current's own mismatch
loop_margin         the six corners and the crossings at 1.14 V: the least saturation
                    margin of MB2, MR1 and MR2 (threshold and mix kinds)
reference_current   tt: MB, MB2 and the start-up draw at most 20 uA
input_match, gain   ss_hot and ss_cold
bandwidth           ss_hot and ss_cold
noise_figure        ss_hot and ss_cold
area                an estimate of the drawn block (below)
==================  ============================================

The follower share under mismatch is predicted from the kit's mismatch parameters
(sg13g2_moslv_mismatch.lib: one sigma of VT of 3.9 mV um for the nmos and 2.2 mV um for the
pmos, and of mobility 0.5 % um and 0.33 % um, each over sqrt(W L)). I5/I3 follows M3R against
M3 and M5 against M5R, so the relative current mismatch of the four devices,
sqrt((gm/ID sigma_VT)^2 + sigma_mobility^2) each, adds in quadrature, and the sigma of I4/I3
is I5/I3 times that sum. For the sizer's first result (commit 4f4d726), whose replica was two
of M3's fingers, this gave 0.273 for I4/I3 less three sigma at tt, and signoff's 30 mismatch
samples on the extracted layout gave 0.277 (``signoff run signoff/lna.toml`` at that commit).
That run is why the sizer now holds the row.

Margins are fractions of each limit. The current (also under mismatch), the bias reference's
own current, the area, the follower share (also under mismatch), the saturation margin and the
loop's margin come first, because the block already meets them and ``lomnas check`` or the
project's own rows hold them. Below 2 % of margin their smallest margin counts a thousand
times. The area keeps 5 % instead, because its estimate runs up to 4 % low.

The current under mismatch keeps 4 % since attempt 4. That attempt's run B measured 699.3 uA on
the extracted layout against 684.3 uA predicted, because the threshold loop's current came out
2 to 4.5 % above its prediction in ``lomnas check`` and MB mirrors it into the whole block. On
attempt 3 the same row was 686.7 uA against 685.9 uA predicted. With the 4 %, run C measured
694.4 uA against 670.9 uA, and run D, the block of record, 681.3 uA against 668.6 uA
(doc/attempts.rst).

The other binding rows come next, a hundred times their shortfall below 2 %. Above both, the
score is the noise row's margin. The noise row is taken last because the model places it far
out of reach at 700 uA (doc/frontier.rst). A search led by it would spend the match, the gain
and the bandwidth on a row it cannot meet. The final design is predicted at every corner, and
its own cancellation ratio at tt must lie within 5 % of 1 + RF/RS before any view is written.

The area estimate follows layout/lna.tcl. Its width is the wider of the floorplan's rows (section
Wiring), with their rings, n-well and RF beside them, and the MIM grid with the resistor strip
beside it. The rings, n-well and RF add 8.0 um in all: the sizes of 452988e drawn with the
grouped rows measured 164.99 um against 156.99 um of rows. Its height is that of the rows, the
channel and the grid, with the grid's row count chosen for the least area as the script chooses
it. Each resistor keeps its segments side by side in one tier of the strip, so the strip is at
least as wide as the longest resistor's segments. The constants of the grid, the strip and the
height were fitted to layouts that the script drew and signoff measured (lna.area_um2). All but
the grouped-row layouts have the single-group rows of the first floorplan, whose estimate then
summed each row's fingers:

=========================================  ==============  =============  =========
Layout                                     Drawn (um2)     Estimate       Error
=========================================  ==============  =============  =========
hand-sized block                           15,481          15,373         -0.7 %
synthetic sizing A                         23,221          23,155         -0.3 %
synthetic sizing B (no CB)                 38,025          38,615         +1.6 %
sizer, 9-unit grid, RB2 in 19 segments     17,157          17,207         +0.3 %
sizer, 11-unit grid                        19,060          18,282         -4.1 %
the sizer's first block, 9c70fe8           17,697          17,370         -1.8 %
threshold kind, before the loop's tracks   18,371          16,690         -9.2 %
the same, with them in the estimate        18,371          18,382         +0.1 %
the mix kind, with CB, 79fde39              18,581          18,234         -1.9 %
threshold kind, no CB, d452af0             18,361          18,925         +3.1 %
mix kind, three seeds, not committed       16,386          16,415         +0.2 %
threshold kind, three seeds, 81110c1       17,067          16,908         -0.9 %
grouped rows, the sizes of 452988e         18,350          18,353         +0.0 %
grouped rows, attempt 4 run A              15,921          15,924         +0.0 %
grouped rows, attempt 4 run B              18,345          18,348         +0.0 %
grouped rows, attempt 4 run D              17,521          17,830         +1.8 %
=========================================  ==============  =============  =========

The first three were measured with ``signoff run signoff/lna.toml --only drc,lvs`` on parameter
sets written for the purpose. The next three come from whole sign-off runs of the sizer's
results: two earlier ones (the 9-unit grid committed as 91a3ef0, and the 11-unit grid before it,
not committed) and the sizer's first block. The 11-unit grid is 4 % low, because the script
widens the grid's column gaps for capacitor exits that the estimate does not count. The sizer
therefore keeps 5 % of area margin. The first sizing with a threshold loop was 9 % larger than
its estimate, because the loop's seven channel tracks (6.3 um of height) and its group of
devices at the rows' right end (6.2 um of width) were not counted. The estimate now adds both
for the threshold and mix kinds. Those three were measured with ``signoff run signoff/lna.toml
--only drc,lvs`` on the views the sizer wrote.

Speed
-----

``make bench-size`` measures the sizer on one core. It evaluates a fixed sample of 1000
choices, each continuous choice within 10 % of a centre near the threshold-kind block sized at
85b1562, so that every commit evaluates the same choices. It then runs one threshold-kind search
from seed 1 and prints the evaluations per second, the wall time and the peak memory. The sample
measures the model alone. The search's rate also depends on how many of its candidates fail
early, and its path differs between commits.

Where the time went, from timers around each stage on 300 choices of the sample:

=============================================  ================  ====================
Stage, share of one evaluation                 85b1562           81110c1
=============================================  ================  ====================
one evaluation, timers included                30.9 ms           10.0 ms
DC solves at eight points                      78 %              65 %
of which the threshold loop                    50 %              25 %
of which the devices' quantities (``point``)   12 %              13 %
small-signal rows at two corners               17 %              19 %
of which the -3 dB search                      7 %               8 %
sizing at tt (``size_design``)                 3 %               9 %
=============================================  ================  ====================

cProfile of one threshold-kind search from seed 1 (40 generations, one core) shows the same
split, and that a search now carries more of its candidates through to the corners:

=============================================  ================  ====================
One search under cProfile                      85b1562           81110c1
=============================================  ================  ====================
evaluations                                    10,776            10,803
of which predicted at the corners              5,219 (48 %)      7,595 (70 %)
time under the profiler                        271.9 s           125.3 s
DC solves                                      78 %              68 %
of which the threshold loop                    46 %              30 %
small-signal rows                              14 %              14 %
one DC solve                                   5.41 ms           1.42 ms
=============================================  ================  ====================

At 85b1562 most of the time went into scalar lookups on numpy arrays. In cProfile, the VGS at a
current density took 22 % of the run, the grid cells of each lookup 14 % and ID/W 7 %. Each of
these blended a whole VGS line, or read numpy scalars, for a single point. Stamping every
element into the network at every frequency took another 6 %. The changes, each tested against
the plainer form it replaced (tests/test_curves.py):

* Each device's grid is also kept as Python lists. ID/W finds its cell by arithmetic on the even
  VGS and VSB steps and by bisection on VDS. The VGS at a current density bisects the blended
  line only between the crossings of its own lines, since every line rises with VGS (the lookup
  checks that).
* The network is stamped once into G and C, and Y(s) = G + sC is solved for all frequencies as
  one stacked system. The -3 dB search solves 32 frequencies at a time, up to the block that
  holds the crossing.
* A root solve reuses the end values that its caller already has. The node solves start from
  the same node at tt, and the threshold loop from the loop current at tt.
* The threshold loop is solved in MB's VSG, which gives the loop current directly. Before, each
  trial current ran a fixed point of four lookups for MB's VSG.
* The tables are read with numpy and fall back to the strict reader only when the fast path
  finds a fault, so that a process loads the library in 2.7 s instead of 7.5 s.

The solves now converge to 1 nV at the nodes and 0.1 nV in MB's VSG. Their answer then no
longer depends on where the bracket came from. Against 85b1562, whose nodes converged to 1 uV,
the figures of 36 random designs (12 a kind) agree within 0.01 uA of supply current, 0.003 MHz
of bandwidth, 1e-4 dB of gain, S11 and noise figure and 1e-5 of the follower share, and the
devices' currents within 1e-4 of their value. The threshold loop also solves choices whose
running state the old scan skipped (doc/attempts.rst, attempt 3).

``make bench-size`` at 85b1562 and at 81110c1, run side by side on two cores of one machine:

================================  ==================  ==================
Figure                            85b1562             81110c1
================================  ==================  ==================
fixed sample, evaluations/s       35.1                135.9
one search, evaluations           10,776              10,803
one search, wall time             168.9 s             63.8 s
peak resident memory              252 MB              288 MB
tables and passives loaded in     8.5 s               3.0 s
================================  ==================  ==================

One evaluation is 3.9 times cheaper, and one kind's search from one seed took 63.8 s. Run
alone, 85b1562's search took 114.5 s, so the machine's load moves these figures by tens of
percent. Only figures measured side by side are compared here. What is left is Python's own
cost per lookup: 1.2 to 1.9 us for ID/W and 3 to 4 us for VGS at a density (timeit on one
core), with 740 and 125 of them per evaluation of the sample. Going further would mean solving
many candidates at once as arrays, which is a change of the model's code rather than of its
figures. The peak memory grew by the grids kept as lists.

Outputs
-------

========================  ================================================================
File                      Contents
========================  ================================================================
design/lna/sizing.toml    every W, L, ng and m, every resistor's w, l, b and segments, every
                          capacitor's units, the choices, the search's score and each
                          other kind's choice, bias currents, the predicted operating
                          point at tt, the range of every table lookup at every corner and
                          the noise terms at tt and ss_hot
design/lna/lna.sch        the schematic, from lomnas/templates/lna.sch.j2
design/lna/sheet.md       every row at every corner with its worst margin, the prediction
                          beside the recorded sign-off run, the wiring at each node, the
                          noise terms, the closed forms and the operating point
design/lna/misses.txt     the rows predicted to miss, with value and limit (only the
                          generator line when none)
benches/ac.sp, noise.sp,  the benches, from lomnas/templates
dc.sp
layout/lna_params.tcl     the sizes for layout/lna.tcl
========================  ================================================================

Each file names its generator in its first line (the schematic in its version record). The
views are rendered first and written together, so a failure leaves the committed ones as they
were. A specification with a missing key, a wrong unit or a value that is not a number stops
the sizer before it writes anything, with the file, the key and what was expected.

``lomnas views design/lna/sizing.toml`` writes every view again from a sizing, with no search.
The block follows the file's [choice], and the sheet's comparison of kinds follows the other
kinds' choices under [search]. The sizer rounds each choice to the six digits that sizing.toml
holds before it finishes the design, so on the committed sizing this command writes the
committed views again, their first line aside. After a choice is edited by hand, it redraws the
block from the new choice, while the sheet keeps the search's score.

Invariants
----------

``lomnas check DIR`` netlists DIR/lna.sch with xschem and checks that the netlist and
sizing.toml agree. It then runs one ngspice operating point at every corner of the limits file
and one noise analysis per frequency at tt, each in its own folder with one thread:

.. list-table::
   :header-rows: 1
   :widths: 16 56 28

   * - Invariant
     - Measured
     - Bound
   * - Cancellation
     - (gm3 + gm5)/gm4 from ngspice's operating point at tt, against 1 + RF/RS
     - within 10 % of 1 + RF/RS
   * - Table range
     - every solved transistor's VGS, VDS, VSB and L at every corner (the start-up's MS1 to
       MS3 are not looked up: MS2 sits in triode by design), and every lookup range of
       sizing.toml
     - inside the tables' grid
   * - Current budget
     - the sum of the branch currents from vdd at every corner, against i(Vdd) within 1 %
     - at most the budget
   * - Reference current
     - MR2's current (MB's in the supply kind) at every corner, against the sizer's prediction
     - within 5 %
   * - Noise prediction
     - each term and NF at the band's ends and its geometric centre (100, 244.9 and 600 MHz)
       from one noise run per frequency (ngspice's onoise of each device), against the sizer's
       prediction
     - reported; the 0.5 dB agreement is printed

The first four set the exit status (1 on a miss). A missing file, a netlist line that cannot
be read, a failed simulation or a value ngspice did not print ends the check with status 2.

The fault swap_gm3_gm4 (tests/faults/swap_gm3_gm4.patch) swaps gm3 and gm4 in the sizer's
cancellation step. signoff plants it in a copy and runs ``make size check REFERENCE=threshold``
there, which sizes the committed kind of bias reference alone. The fresh sizing then asks
(gm4 + gm5)/gm3 = 1 + RF/RS, which no choice in the search ranges meets, and it ends with the
cancellation message before ``lomnas check`` is reached. On a clean copy the same command sizes
the block again and the check passes.
