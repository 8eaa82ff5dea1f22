Attempts on the binding rows
============================

The sized LNA misses its noise figure, S11, gain and bandwidth rows at the 700 uA budget. Each
attempt below changed the design to close them, and was then signed off whole on the extracted
layout (``signoff run signoff/lna.toml``, parasitics "rc", six corners). The tables give the
worst figure of every binding row and project row in each attempt, with its corner. A row that
still misses keeps its value in signoff/pending.

Attempt 1: the sizer's first sizing
-----------------------------------

``lomnas size specs/lna.toml`` with the supply-referenced bias, MB four of M2's fingers and the
search holding every binding row (doc/sizer.rst). Measured by the whole sign-off run at commit
9c70fe8.

Attempt 2: the bias reference chosen by the sizer
-------------------------------------------------

The sizer sized the block with each of the three kinds of bias reference and kept the best
(doc/reference.rst). MB is drawn from M2's 2 uA unit fingers, and the supply current is held
under mismatch. RB1 is long enough for the start-up's overshoot, and the threshold loop has its
start-up. Each kind was searched from one seed. Two blocks of this step were signed off whole:

* 79fde39: the mix, chosen by one point of margin, with CB at vb.
* d452af0: the threshold kind, chosen by five points once CB was left out (doc/reference.rst,
  section The start-up).

Both were measured with ``signoff run signoff/lna.toml``. The second was the block of record
until attempt 3.

=========================  ==================  =================  =================  =================  =================
Row                        Limit               Attempt 1          Mix, 79fde39       Attempt 2          Attempt 3
=========================  ==================  =================  =================  =================  =================
supply_current             at most 700 uA      672.0 uA, ff_hot   629.1 uA, ff_hot   629.3 uA, sf       637.8 uA, sf
noise_figure               at most 4.0 dB      8.78 dB, ss_hot    9.01 dB, ss_hot    7.73 dB, ss_hot    8.72 dB, ss_hot
input_match                at most -10 dB      -7.34 dB, ss_hot   -6.32 dB, ss_hot   -7.35 dB, ss_hot   -8.48 dB, ss_hot
gain                       at least 16 dB      14.85 dB, ss_hot   14.37 dB, ss_hot   15.45 dB, ss_hot   14.23 dB, ss_hot
bandwidth                  at least 700 MHz    462.8 MHz, ss_hot  434.3 MHz, ss_hot  465.7 MHz, ss_hot  514.5 MHz, ss_hot
area                       at most 20000 um2   17,697 um2         18,581 um2         18,361 um2         17,067 um2
follower_share             at least 0.3        0.367, sf          0.384, sf          0.417, sf          0.403, sf
saturation_margin          at least 50 mV      114.8 mV, ff_hot   115.7 mV, ff_hot   100.9 mV, ff_hot   85.8 mV, ff_hot
follower_share_mismatch    at least 0.3        0.352, tt          0.351, tt          0.387, tt          0.396, tt
supply_current_mismatch    at most 700 uA      not built          668.3 uA, ff_hot   682.7 uA, sf       686.7 uA, sf
reference_start            at most 20 us       not built          1.65 us, ff_hot    4.45 us, ff_hot    2.50 us, ff_hot
startup_off                at most 0.01        not built          4.3e-11, ff_hot    2.4e-11, ff_hot    1.3e-11, ff_hot
reference_overshoot        at most 10 %        not built          3.04 %, ff_hot     5.02 %, ff_hot     4.59 %, ff_hot
noise_figure_mc (stretch)  at most 4.5 dB      7.86 dB, tt        8.18 dB, tt        7.00 dB, tt        7.85 dB, tt
bandwidth_mismatch         at least 700 MHz    451.1 MHz, ss_hot  422.8 MHz, ss_hot  452.5 MHz, ss_hot  500.4 MHz, ss_hot
(stretch)
gain_mismatch (stretch)    at least 16 dB      14.50 dB, ss_hot   13.85 dB, ss_hot   15.08 dB, ss_hot   13.87 dB, ss_hot
=========================  ==================  =================  =================  =================  =================

The supply current at each corner on the extracted layout, attempt 2 (dc bench): 594.8 uA at
tt, 544.2 at ss_hot, 587.9 at ff_hot, 585.3 at ss_cold, 629.3 at sf and 563.5 at fs. Under
mismatch (30 samples) it was 596.3 uA mean and 17.2 uA sigma at tt (647.8 uA mean plus three
sigma), and 630.5 uA and 17.4 uA at sf (682.7 uA).

What attempt 2 shows
--------------------

The bias reference does what it was chosen for. The block's current spans 544 to 629 uA over
the corners, against 672 uA at ff_hot in attempt 1. The current under mismatch, which no row
held before, is within the budget with 17 uA to spare. The start-up rows are met at every
corner.

The noise figure fell from 8.78 to 7.73 dB at ss_hot, and the gain rose by 0.6 dB. S11 and the
bandwidth stand where they were (-7.35 dB, 466 MHz). The sizer's own figures show what moved
them:

* The threshold kind's current moves least over the corners, so the sizer can spend more of the
  budget on gm at ss_hot. It draws 592 uA at tt, against 553 uA in attempt 1.
* CB left out freed one MIM unit, which the sizer gave to the coupling capacitors (C1 four
  units, C2 two, C3 two).
* The current held under mismatch costs about 50 uA at the corner that draws most (three
  sigma of 17 uA), and the reference's own budget narrows M2's fingers.
* The wiring is still outside the model. At ss_hot the extracted block is 1.1 dB worse in S11,
  0.6 dB in gain and 128 MHz in bandwidth than the sizer's prediction (-8.47 dB, 16.05 dB,
  593 MHz), as in attempt 1.

The mix signed off on the way (79fde39) missed by more than attempt 1. Each kind is searched
from one seed, and that search left the mix at -23.8 % of margin on the schematic, against
-16.1 % for this block. The frontier (doc/frontier.rst) puts 4.0 dB near 1030 uA for any sizing
of this topology. Attempt 3 widened the search, and attempt 4 made the sizing layout-aware.

Attempt 3: wider search ranges and three seeds
----------------------------------------------

The sizer's model has the equations of attempt 2, but its search changed (doc/sizer.rst):

* each kind is searched from seeds 1, 2 and 3 instead of one;
* the ranges reach what the kit and the layout allow: every length over the tables' grid,
  gm/ID up to 34 /V, RF down to 100 ohm on strips of 0.5, 1 or 2 um width, and up to 12 MIM
  units for C1 and C2;
* the threshold loop's solve finds running states that the old scan in steps of 1.6 skipped.
  Of 1000 choices within 15 % of attempt 2's sizing, the old scan rejected 98, all at ss, 0 C
  and 1.14 V, where the running state sits near MR2's triode edge. tests/test_curves.py holds
  one of them.

The threshold kind is picked again. Its worst margin of current, S11, gain and bandwidth on
the schematic is -8.8 %, against -11.0 % for the supply kind and the mix (design/lna/sheet.md).
The block was measured by ``signoff run signoff/lna.toml`` on the views of 81110c1, and the
table above gives every row.

The choices that moved, against attempt 2:

* RF is 293 ohm, a 1 um wide strip 0.87 um long. Attempt 2 had 400 ohm, the old lower bound.
* M1 is at gm/ID 22.6 and L 0.35 um, where attempt 2 had 26 /V (the old upper bound) and
  0.18 um.
* M3 carries 223 uA at L 0.42 um (277 uA at 0.25 um before), and M4 is at L 0.25 um.
* C1, C2 and C3 are 2, 4 and 2 units (4, 2 and 2 before).

On the extracted layout, S11 improved by 1.1 dB to -8.48 dB and now meets its limit at ss_cold
and sf. The bandwidth rose by 49 MHz to 514 MHz, and the area fell by 1,300 um2. The gain fell
by 1.2 dB to 14.23 dB, and the noise figure rose by 1.0 dB to 8.72 dB.

The worst margin of the four rows went from -33.5 % to -26.5 % on the extracted layout (the
bandwidth both times) and from -16.1 % to -8.8 % on the schematic. The sizer's closed forms at
ss_hot and 300 MHz (the sheets of attempt 3 and of 85b1562) show the trade:

* the input capacitance fell from 3.45 to 2.64 pF, and Cout from 0.380 to 0.346 pF;
* G_core fell from 9.94 to 7.48 mS;
* f2, the noise of M3, M4 and M5, rose from 4.06 to 5.86.

The search weighs the noise row last (doc/sizer.rst, section The search), so it gave up gain
and noise for the match and the bandwidth.

The supply current on the extracted layout (dc bench):

=========  ========  ========  ========  ========  ========  ========
Corner     tt        ss_hot    ff_hot    ss_cold   sf        fs
=========  ========  ========  ========  ========  ========  ========
uA         602.4     555.0     600.7     583.5     637.8     567.0
=========  ========  ========  ========  ========  ========  ========

Under mismatch (30 samples) the supply current is 607.8 uA mean and 14.1 uA sigma at tt
(650.2 uA mean plus three sigma), and 643.3 uA and 14.5 uA at sf (686.7 uA). The sizer
predicted 685.9 uA at sf.

The wiring is still outside the model. At ss_hot the extracted block is 0.66 dB worse in S11,
0.37 dB in gain and 124 MHz in bandwidth than the sizer's prediction (-9.14 dB, 14.60 dB and
639 MHz). Layout-aware sizing is the next attempt.

Attempt 4: layout-aware sizing and the grouped floorplan
--------------------------------------------------------

Two things changed, and the sizer was run four times on the way. doc/sizer.rst (sections Wiring
and The search) and doc/layout.rst (section Floorplan) describe both:

* The floorplan puts M1 under M2 and M3, M4 and M5 about one axis, each group mirrored about its
  own axis, so that y and out run only as far as their own devices. With the sizes of 452988e
  this alone took the capacitance at out from 108.7 to 86.5 fF and at y from 285.5 to 269.0 fF.
* The sizer predicts the extracted block: lomnas/floorplan.py lays out the rows as the script
  does, and a wiring model fitted to extracted netlists gives each pair of nets its capacitance,
  which the sizer stamps into its network at every corner.

Each run was signed off on the extracted layout. Runs A and B were signed off with ``signoff run
signoff/lna.toml --only drc,lvs,pex,spec,faults,goals,lef`` on the working tree, and runs C and D
with the whole ``signoff run signoff/lna.toml`` at their commits.

* Run A: the first wiring model (finger width as the ground measure), 40 generations. Its sizing
  is kept as tests/cases/sizing_run_a.toml.
* Run B: the sidewall measure, 80 generations. It measured 699.3 uA for the current under
  mismatch against 684.3 uA predicted, 0.7 uA inside the limit.
* Run C: as run B, with the current under mismatch held at 4 % of margin in the search,
  committed as 307d3d3. That whole run ended FAIL on the rebuilt check alone, because the
  committed sheet lacked one sentence that the views had gained while the sizer ran.
* Run D, the block of record: the wiring model fitted by least squares to four netlists, with an
  offset for every pair (doc/sizer.rst, section Wiring). It was committed as 377f3a8 and signed
  off whole there (``signoff run signoff/lna.toml``, SIGNOFF OPEN). The table gives that run.

=========================  ==================  ==================  =================  =================  =================  =================  =================
Row                        Limit               v0, hand-sized      Attempt 3          Run A              Run B              Run C              Attempt 4 (run D)
=========================  ==================  ==================  =================  =================  =================  =================  =================
supply_current             at most 700 uA      677.3 uA, ff_hot    637.8 uA, sf       622.8 uA, sf       644.7 uA, sf       634.7 uA, sf       624.3 uA, sf
noise_figure               at most 4.0 dB      7.52 dB, ss_hot     8.72 dB, ss_hot    8.23 dB, ss_hot    8.91 dB, ss_hot    7.94 dB, ss_hot    8.46 dB, ss_hot
input_match                at most -10 dB      -6.87 dB, ss_hot    -8.48 dB, ss_hot   -8.37 dB, ss_hot   -8.50 dB, ff_hot   -8.51 dB, ff_hot   -8.60 dB, ss_hot
gain                       at least 16 dB      13.62 dB, ss_hot    14.23 dB, ss_hot   14.19 dB, ff_hot   14.10 dB, fs       14.01 dB, ff_hot   14.23 dB, ff_hot
bandwidth                  at least 700 MHz    522 MHz, ss_cold    514.5 MHz, ss_hot  581.1 MHz, ss_hot  603.2 MHz, ss_hot  594.4 MHz, ss_hot  593.9 MHz, ss_hot
area                       at most 20000 um2   15,604 um2          17,067 um2         15,921 um2         18,345 um2         18,055 um2         17,521 um2
follower_share             at least 0.3        -                   0.403, sf          0.413, sf          0.411, sf          0.437, sf          0.492, sf
saturation_margin          at least 50 mV      -                   85.8 mV, ff_hot    137.5 mV, ff_hot   137.4 mV, ss_cold  160.5 mV, ff_hot   153.1 mV, ff_hot
follower_share_mismatch    at least 0.3        -                   0.396, tt          met                0.360              0.345, ss_hot      0.432, tt
supply_current_mismatch    at most 700 uA      -                   686.7 uA, sf       met                699.3 uA           694.4 uA, sf       681.3 uA, sf
reference_start            at most 20 us       -                   2.50 us, ff_hot    1.74 us, ff_hot    2.12 us, ff_hot    3.81 us, ff_hot    4.05 us, ff_hot
startup_off                at most 0.01        -                   1.3e-11, ff_hot    8.6e-11, ff_hot    1.0e-11, ff_hot    4.2e-11, ff_hot    2.2e-11, ff_hot
reference_overshoot        at most 10 %        -                   4.59 %, ff_hot     5.87 %, ff_hot     5.22 %, ff_hot     3.91 %, ff_hot     3.61 %, ff_hot
bandwidth_mismatch         at least 700 MHz    -                   500.4 MHz, ss_hot  543.6 MHz, ss_hot  565.3 MHz, ss_hot  557.6 MHz, ss_hot  567.2 MHz, ss_hot
gain_mismatch              at least 16 dB      -                   13.87 dB, ss_hot   13.31 dB, ss_hot   13.74 dB, ss_hot   13.61 dB, ss_hot   13.63 dB, ss_hot
noise_figure_mc (stretch)  at most 4.5 dB      -                   7.85 dB, tt        7.56 dB, tt        8.40 dB, tt        7.31 dB, tt        7.80 dB, tt
=========================  ==================  ==================  =================  =================  =================  =================  =================

The v0 column is the hand-sized block with the supply-referenced bias. Its six rows are those
of the whole sign-off run of the v0 layout, and its other rows were not all built then. "met"
marks a row that run A met but whose value was not kept. The mismatch rows are the mean plus
(or less) three sigma of 30 samples, at tt and ss_hot (the current at tt and sf).

The prediction against the extracted block, at the two corners where the sheet compares them
(the tolerances are 1 dB, 10 % and 1.5 dB):

==========  ======  =====================  =====================  =====================  =====================
Row         Corner  Run A                  Run B                  Run C                  Run D
==========  ======  =====================  =====================  =====================  =====================
gain dB     tt      14.50 against 14.68    14.22 against 14.48    14.32 against 14.54    14.39 against 14.71
gain dB     ss_hot  14.14 against 14.30    14.15 against 14.42    14.03 against 14.25    13.99 against 14.32
f3dB MHz    tt      697.2 against 639.3    682.4 against 657.5    686.3 against 657.1    685.5 against 653.8
f3dB MHz    ss_hot  626.1 against 581.1    620.9 against 603.2    614.3 against 594.4    615.7 against 593.9
S11 dB      tt      -10.22 against -9.66   -9.75 against -9.49    -9.98 against -9.91    -10.08 against -9.85
S11 dB      ss_hot  -8.86 against -8.37    -8.86 against -8.69    -8.78 against -8.70    -8.76 against -8.60
==========  ======  =====================  =====================  =====================  =====================

Each is predicted against extracted. The bandwidth is predicted 3 to 9 % high, and the gain and
S11 within 0.6 dB. Attempt 3, without wiring, predicted 639 MHz against 514 MHz at ss_hot
(24 % high). What remains in the bandwidth is the wiring's resistance, which the model leaves
out, and the model's own 3 % against ngspice on the schematic.

What attempt 4 shows
--------------------

Against attempt 3, the bandwidth at ss_hot rose from 514.5 to 593.9 MHz, S11 improved a little
(-8.60 dB at ss_hot), the gain held (14.23 dB at ff_hot) and the noise figure fell from 8.72 to
8.46 dB. The worst margin of the current, S11, gain and bandwidth on the extracted layout went
from -26.5 % to -15.2 %. The prediction now agrees with the extraction within the sheet's
tolerances in every run.

The noise figure at ss_hot moved between 7.94 and 8.91 dB from run to run (8.46 dB in run D).
While S11, gain and bandwidth miss, the search's score is the worst of their margins. The noise
row, which the search weighs only once the others hold, does not steer it. The four runs differ
by their search more than by their model.

The supply current under mismatch came out above the sizer's prediction on the extracted layout
in every run: 699.3 against 684.3 uA in run B, 694.4 against 670.9 uA in run C and 681.3
against 668.6 uA in run D. The sizer's threshold loop runs 2 to 4.5 % below ngspice's
(``lomnas check design/lna``), and MB mirrors that into the whole block. The search therefore
keeps 4 % of margin on this row.

By the frontier's analysis (doc/frontier.rst), the rows that still miss are out of reach with
this topology at 700 uA. The noise bound is 5.03 dB at 700 uA with S11, gain and bandwidth given
up, and the sizer, which holds them, stays 2.9 to 3.9 dB above it in attempt 4. S11, gain and
bandwidth trade against each other through RF and gm4, because the cancellation ties gm4 to
(gm3 + gm5)/(1 + RF/RS). On the extracted layout each now misses by about 15 % of its limit or
less.
