The bias reference
==================

The block biases itself from VDD through an on-chip reference, and the sizer chooses its kind
(the architecture, section Devices and the paragraphs after it). ``lomnas size`` sizes the block
with each of three kinds, predicts each at the six corners and at the crossings, and keeps the
one whose worst row is best.

The three kinds
---------------

==========  =====================================================  ===========================
Kind        Circuit                                                Reference current
==========  =====================================================  ===========================
supply      MB (diode, vb) and RREF from vb to vss                 (VDD - VSG,B)/RREF
threshold   MB, MB2 copying MB into MR1, MR1 (gate rx), MR2        VGS(MR1)/RREF
            (gate ry, source rx, drain vb), RREF from rx to vss,
            and the start-up MS1 to MS3
mix         the threshold loop, and RREFV from vb to vss           both, split so that the
                                                                   threshold terms cancel
==========  =====================================================  ===========================

MB is 4, 6 or 8 of M2's unit fingers, centred in the PMOS row, and M2's finger is as wide as
carries 2 uA at tt, so that MB's current stays within the architecture's budget for the
reference (10 to 20 uA in all). MB2 is two of the same fingers. MR1 is 1 um long at a gm/ID that
the search chooses, and its VGS at MB2's current sets rx. MR2, 0.5 um long at gm/ID 18, only
follows: its VGS sets ry = rx + VGS(MR2), and its VDS = vb - rx keeps the loop's margin. In the
mix, RREFV carries the share s of MB's current that makes the reference current stand still
between ss_hot and ff_hot at equal passives: with dVSG and dVGS the moves of MB's VSG and MR1's
VGS at fixed current between those corners, s dVSG/(VDD - VSG) = (1 - s) dVGS/rx.

The sizer solves the loop at DC at every point (lomnas/model.py, ``solve_loop``). For a trial
loop current I it sets rx = I RREF, finds MB's VSG at I (plus vb/RREFV in the mix), MR2's VGS at
I and MB2's copy at VDS = VDD - ry, and looks for the I at which MR1, at VGS = rx and VDS = ry,
sinks MB2's current. The scan runs up from a few nanoamperes, so it finds the running state and
not the state with no current. The reference's own noise is not modelled: it reaches only g2
through RB1, and g2's noise cancels.

The start-up
------------

The threshold loop also holds with no current, so it has a start-up. MS3, a pmos of 0.3 um by 10
um with its gate at vss (the narrowest the kit's generator draws clean is 0.29 um), pulls the
start node st up while the reference is off. MS1 (1 um by 0.13 um) then injects current into
MR1's drain node ry, which turns MR2 on. Once the reference runs, MS2 (a copy of MR1, gate at
rx) pulls st down to a few millivolts, and MS1 is off with its gate about 0.7 V below its
source. MS3 draws about 1 uA for good. MS2 sits in triode by design, so the dc bench leaves the
start-up's devices out of the saturation margin. The startup bench holds them instead
(startup_off).

On a supply ramp MB charges g2 (C1 and M2's gate) through RB1, and MB2 copies that charge current
into the loop, which then overshoots. ngspice ramps of 1 us on the hand-sized block with the
threshold loop (C1 of five units, 7.4 uA of reference current at ff_hot) gave:

==================  ====================  ===============
RB1 (rppd length)   RB1 (C1 + Cgg2)       Overshoot at ff_hot
==================  ====================  ===============
3.9 um              0                     24.7 %
40 um               0.16 us               21.6 %
120 um              0.47 us               14.5 %
240 um              0.94 us               9.6 %
==================  ====================  ===============

The overshoot follows 20 % of p/(1 + tau/0.6 us) within about 2 points, with p = C slew/Iref the
charge current over the reference current and tau = RB1 C. A ramp of 10 us instead of 1 us gave
3.4 %, and with C1 taken out 0.9 % (both at ff_hot). Compensation at ry did not help: 1 pF from
ry to vss took the overshoot down by 0.2 points at ff_hot, 0.6 at tt and 2.3 at ss_cold, so the
overshoot comes from the charge current, not from the loop's own pole at ry. So the sizer makes
RB1 long enough (``startup_feed``) for 5 % at 80 % of the reference current at tt, which leaves
RB1 short when C1 is small. CB at vb stays one unit, for supply rejection.

On the sized block's schematic (the mix kind, below), ``benches/startup_ramps.py`` (the startup
bench outside signoff) gave, for a 1 us ramp:

=========  ==========  ==============  =============
Corner     settle_us   injector_ratio  overshoot_pct
=========  ==========  ==============  =============
tt         1.56        1.7e-15         2.43
ss_hot     1.69        5.2e-16         2.47
ff_hot     1.67        4.0e-11         3.55
ss_cold    1.32        2.9e-21         1.59
sf         1.50        2.2e-17         2.23
fs         1.61        3.6e-14         2.64
=========  ==========  ==============  =============

The rows reference_start, startup_off and reference_overshoot gate the same bench on the
extracted layout at every corner in signoff (benches/startup.py: a supply ramp from 0 to the
corner's VDD in 1 us and 50 us of transient with a 10 ns step, no .ic and no .nodeset). The
reference current there is MR2's drain current, found by its nets; settle_us is the time after
which it stays within 1 % of its final value (the mean of the last 10 % of the record), and the
bench fails if it does not settle within the record or does not start.

The choice
----------

The sizer's measure of a kind is the worst margin of the supply current, S11, gain and bandwidth
at the six corners, as in the architecture's study; the noise row is far out of reach for all
three and would not tell them apart. From ``lomnas size specs/lna.toml`` (design/lna/sheet.md,
section Bias reference, predicted on the schematic):

==========================  ======================  ======================  ======================
Row, worst at the corners   supply                  threshold               mix
==========================  ======================  ======================  ======================
supply_current              650.0 uA, ff_hot        644.1 uA, sf            638.8 uA, ff_hot
input_match                 -7.43 dB, ss_hot        -7.52 dB, ff_hot        -7.62 dB, ss_hot
gain                        14.88 dB, ss_hot        15.82 dB, ff_hot        15.26 dB, ss_hot
bandwidth                   520 MHz, ss_hot         576 MHz, ss_hot         534 MHz, ss_hot
noise_figure                8.32 dB, ss_hot         8.15 dB, ff_hot         8.82 dB, ss_hot
supply current, mean + 3    678.1 uA, ff_hot        685.8 uA, sf            684.4 uA, ff_hot
sigma of mismatch
worst margin of the four    -25.7 %                 -24.8 %                 -23.8 %
area estimate               16,991 um2              17,958 um2              18,234 um2
==========================  ======================  ======================  ======================

The mix is chosen, by one point over the threshold kind. That is within the search's own
spread: each kind is searched from one seed, and the same search before the area estimate
counted the loop's channel tracks (6.3 um of height) picked the threshold kind, at -19.5 %
against -22.7 % for the mix and -25.7 % for the supply kind. What sets the mix apart is the
crossings, where both other kinds lose more (predicted, schematic):

===============  ======================  ======================  ======================
Crossing         supply                  threshold               mix
===============  ======================  ======================  ======================
ss, 0 C, bcs,    491 to 595 uA; S11      733 to 791 uA, over     483 to 592 uA; S11
1.14 to 1.26 V   -8.9 to -9.6 dB, gain   the budget; S11 and     -9.7 to -11.1 dB, gain
                 15.8 to 16.7 dB,        gain met; 668 to        16.1 to 16.9 dB; 580
                 566 to 609 MHz          694 MHz                 to 628 MHz
ff, 70 C, wcs,   508 to 595 uA; S11      410 to 440 uA; S11      493 to 590 uA; S11
1.14 to 1.26 V   -7.6 to -8.2 dB, gain   -6.1 to -6.2 dB, gain   -7.4 to -8.4 dB, gain
                 15.2 to 15.9 dB,        15.2 to 15.7 dB,        15.3 to 16.1 dB,
                 536 to 568 MHz          546 to 563 MHz          558 to 598 MHz
===============  ======================  ======================  ======================

The threshold kind is flat at the corners only because the lock pairs rppd's corner with the
process corner. At the crossings its current reaches 733 to 791 uA at ss, 0 C, over the budget,
and its S11 falls to -6.1 dB at ff, 70 C (the review's finding B3 on this sizing). The mix moves
with rppd's corner instead: from 458 uA at ss_hot (wcs) to 639 uA at ff_hot (bcs). At the
crossings, where rppd's corner is opposite the process corner, it stays within 1 % of tt at
1.2 V (536 and 541 uA against 536 uA) and moves only with the supply, from 483 to 592 uA. Its
misses there are those of the corners: S11 (-7.4 dB at ff, 70 C, 1.14 V), gain (15.3 dB) and
bandwidth (558 MHz). The crossings are not corners of the specification and
gate nothing; the crossings study (signoff/pending, lomnas:crossings) will run them on the
extracted block. The sizer holds the follower share and the loop's margin at the crossings of
1.14 V, and the loop (MB2, MR1, MR2) keeps 159 mV of margin at ss, 0 C, 1.14 V with rppd at bcs.

The mix's split puts 63 % of MB's current at tt (11.7 uA, 8 of M2's fingers) in RREFV
(108 kOhm from vb) and 37 % in the loop (4.3 uA through MR2 and RREF, 77 kOhm from rx); MB2, two
fingers, copies 3.2 uA into MR1.

Predicted against simulated
---------------------------

``lomnas check design/lna`` measures MR2's current at every corner with ngspice on the
schematic: it lies within 2.8 % of the sizer's prediction at each of the six corners (5 % is the
bound; the threshold kind's sizing before it agreed within 0.4 %). tests/test_reference.py holds
the loop's current within 5 % and rx within 10 mV of an ngspice operating point at tt, ss_hot,
ff_hot and ss_cold on a second sizing.

The supply current under mismatch is predicted from the kit's Pelgrom coefficients: MB against
M2, and the reference current's own mismatch (MR1's VT over rx, and MB2 against MB through
MR1's gm/ID). signoff's row supply_current_mismatch measures it on the extracted layout with 30
samples at tt and at ff_hot, the corner that draws most. The predicted sigma is 14.8 uA at tt and
15.2 uA at ff_hot; the 30 samples of the whole sign-off run gave 14.8 uA and 15.1 uA.

On the extracted block
----------------------

From the whole ``signoff run signoff/lna.toml`` on the views committed as 79fde39 (extracted
"rc"), the dc bench's reference current (MR2's) against the sizer's prediction, and the startup
bench:

=========  ================  ==============  =========  ==============  =============
Corner     Iref uA, bench    predicted       settle_us  injector_ratio  overshoot_pct
=========  ================  ==============  =========  ==============  =============
tt         4.343             4.318           1.50       1.8e-15         2.05
ss_hot     4.106             4.053           1.64       5.6e-16         2.20
ff_hot     4.172             4.182           1.65       4.3e-11         3.04
ss_cold    4.461             4.409           1.20       3.1e-21         1.36
sf         4.663             4.626           1.43       2.3e-17         1.86
fs         4.034             4.021           1.56       3.8e-14         2.25
=========  ================  ==============  =========  ==============  =============

The reference current lies within 1.3 % of the prediction at every corner. The start-up rows are
met at every corner: the reference settles within 1.7 us (20 us is the limit), the injector
carries at most 4.3e-11 of Iref (0.01), and the overshoot is at most 3.0 % (10 %).

Outside CI, ``make startup-ramps`` runs the same bench on that extracted netlist with other
ramps and at the crossings:

===================  =====  ======  ==========  ==============  =============
Case                 VDD    Ramp    settle_us   injector_ratio  overshoot_pct
===================  =====  ======  ==========  ==============  =============
ss_cold              1.2    10 ns   0.23        3.1e-21         6.71
ff_hot               1.2    10 ns   0.91        4.3e-11         10.3
ss_cold              1.2    100 us  96.6        3.1e-21         0.046
ff_hot               1.2    100 us  97.7        4.3e-11         0.055
ss, 0 C, bcs         1.14   1 us    1.07        7.5e-22         1.25
ss, 0 C, bcs         1.2    1 us    1.11        7.3e-22         1.32
ss, 0 C, bcs         1.26   1 us    1.14        7.0e-22         1.37
ff, 70 C, wcs        1.14   1 us    2.07        1.6e-10         3.44
ff, 70 C, wcs        1.2    1 us    2.08        1.5e-10         3.43
ff, 70 C, wcs        1.26   1 us    2.09        1.4e-10         3.40
===================  =====  ======  ==========  ==============  =============

The reference starts in every case. A 10 ns ramp at ff_hot overshoots by 10.3 %, just over the
10 % that the row sets for the 1 us ramp: a step of the supply charges g2 faster than RB1 was
sized for. With 100 us ramps (a 150 us record) the reference follows the supply up and settles
at 96.6 us at ss_cold and 97.7 us at ff_hot, with 0.05 % and 0.06 % of overshoot and the
injector at 3.1e-21 and 4.3e-11 of Iref.
