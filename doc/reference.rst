The bias reference
==================

The block biases itself from VDD through an on-chip reference, and the sizer chooses its kind.
``lomnas size`` sizes the block with each of three kinds, predicts each at the six corners and
at the crossings, and keeps the one whose worst row is best.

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

MB is 4, 6 or 8 of M2's unit fingers, centred in the PMOS row. M2's finger is as wide as
carries 2 uA at tt, so that MB's current stays within the reference's budget of 10 to 20 uA in
all. MB2 is two of the same fingers. MR1 is 1 um long at a gm/ID that
the search chooses, and its VGS at MB2's current sets rx. MR2, 0.5 um long at gm/ID 18, only
follows: its VGS sets ry = rx + VGS(MR2), and its VDS = vb - rx keeps the loop's margin. In the
mix, RREFV carries the share s of MB's current that makes the reference current stand still
between ss_hot and ff_hot at equal passives. With dVSG and dVGS the moves of MB's VSG and MR1's
VGS at fixed current between those corners, s dVSG/(VDD - VSG) = (1 - s) dVGS/rx.

The sizer solves the loop at DC at every point (lomnas/model.py, ``solve_loop``). For a trial
loop current I it sets rx = I RREF, and finds MB's VSG at I (plus vb/RREFV in the mix), MR2's
VGS at I and MB2's copy at VDS = VDD - ry. It looks for the I at which MR1, at VGS = rx and
VDS = ry, sinks MB2's current. The scan runs up from a few nanoamperes, so it finds the running
state and not the state with no current. The reference's own noise is not modelled. It reaches
only g2 through RB1, and g2's noise cancels.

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
into the loop, which then overshoots. ngspice ramps of 1 us on the sizer's first block (9c70fe8)
with a threshold loop in place of its RREF (C1 of five units, 7.4 uA of reference current at
ff_hot) gave:

==================  ====================  ===============
RB1 (rppd length)   RB1 (C1 + Cgg2)       Overshoot at ff_hot
==================  ====================  ===============
3.9 um              0.02 us               24.7 %
40 um               0.16 us               21.6 %
120 um              0.47 us               14.5 %
240 um              0.94 us               9.6 %
==================  ====================  ===============

The overshoot follows 20 % of p/(1 + tau/0.6 us) within about 2 points, with p = C slew/Iref the
charge current over the reference current and tau = RB1 C. A ramp of 10 us instead of 1 us gave
3.4 %, and with C1 taken out 0.9 % (both at ff_hot). Compensation at ry did not help. A
capacitor of 1 pF from ry to vss took the overshoot down by 0.2 points at ff_hot, 0.6 at tt and
2.3 at ss_cold, so the overshoot comes from the charge current, not from the loop's own pole at
ry. The sizer therefore makes RB1 long enough (``startup_feed``) for 5 % at 80 % of the
reference current at tt, which leaves RB1 short when C1 is small.

CB, from vb to vdd, is left out. It could serve only supply rejection at the band's low end,
and there it cannot act. RB1 is at least ten times the impedance of C1 and M2's gate at 100 MHz
(the coupling rule, and longer with the start-up's rule). In the band M2's gate g2 therefore
follows X through C1, and a ripple held off vb reaches g2 divided by ten or more. On the mix of
79fde39, sized with one unit of CB (1.35 pF against MB's 1/gm of 3.8 kOhm at tt), a hand
calculation gives 31 % of a 100 MHz supply ripple left between vb and vdd with CB, against all
of it without. Either way g2 sees a tenth of vb's share or less. Leaving CB out frees one MIM
unit (about 1,000 um2) for the sizer.

The rows reference_start, startup_off and reference_overshoot gate the same bench on the
extracted layout at every corner in signoff (benches/startup.py: a supply ramp from 0 to the
corner's VDD in 1 us and 50 us of transient with a time step of at most 50 ns, no .ic and no
.nodeset). The reference current there is MR2's drain current, found by its nets. settle_us is
the time after which it stays within 1 % of its final value (the mean of the last 10 % of the
record). The bench fails if the current does not settle within the record or does not start.
The figures below were run with a step of at most 10 ns. The bench now takes 50 ns, which cuts
its run on the extracted block from about 3 minutes to 44 s per corner. At ff_hot it reads
4.449 us and 5.00 % against 4.448 us and 5.02 % with 10 ns (benches/startup_ramps.py on the same
extracted netlist). The outside-CI ramps below were run with 10 ns.

The choice
----------

The sizer's measure of a kind is the worst margin of the supply current, S11, gain and bandwidth
at the six corners. The noise row is far out of reach for all three kinds and would not tell
them apart. Each kind is searched from seeds 1, 2 and 3 and keeps its
best. From ``lomnas size specs/lna.toml`` at 81110c1 (design/lna/sheet.md, section Bias
reference, predicted on the schematic):

==========================  ======================  ======================  ======================
Row, worst at the corners   supply                  threshold               mix
==========================  ======================  ======================  ======================
supply_current              650.4 uA, ff_hot        626.8 uA, sf            644.5 uA, ff_hot
input_match                 -8.98 dB, ss_hot        -9.14 dB, ss_hot        -9.03 dB, ss_hot
gain                        14.24 dB, ss_hot        14.60 dB, ss_hot        14.24 dB, ss_hot
bandwidth                   624 MHz, ss_hot         639 MHz, ss_hot         623 MHz, ss_hot
noise_figure                9.65 dB, ss_hot         8.66 dB, ss_hot         9.75 dB, ss_hot
supply current, mean + 3    685.5 uA, ff_hot        685.9 uA, sf            686.0 uA, ff_hot
sigma of mismatch
worst margin of the four    -11.0 %                 -8.8 %                  -11.0 %
area estimate               18,033 um2              16,908 um2              16,808 um2
==========================  ======================  ======================  ======================

The threshold kind is chosen. Its current moves least over the corners (542 to 627 uA), because
the lock pairs rppd's corner with the process corner and the two cancel. The sizer spends that
margin on gm at ss_hot. The supply kind adds its corners, and the mix, which cancels only
the threshold terms, is left with rppd's spread.

The pick has moved with the search. With one seed a kind, before the area estimate counted the
loop's channel tracks, the threshold kind won (-19.5 % against -22.7 % for the mix). With the
tracks counted and CB still in, the mix won by one point (-23.8 % against -24.8 %) and was
signed off whole (doc/attempts.rst). With CB left out, the threshold kind won by five points.
With three seeds a kind and the wider ranges of attempt 3, a first run picked the mix by 0.2
points (-10.8 % against -11.0 % for the supply kind and -11.9 % for the threshold kind). Once
the solves converged to 1 nV, which moves every search's path, the threshold kind won by 2.2
points. The kinds lie within the spread of one search between seeds (8 points on the first
sizer), so the pick says little more than that the three kinds are near each other at the
corners.

The crossings, at a VDD of 1.14 to 1.26 V, are where the threshold kind loses (predicted,
schematic):

===============  ======================  ======================  ======================
Crossing         supply                  threshold               mix
===============  ======================  ======================  ======================
ss, 0 C, bcs     501 to 608 uA; S11      666 to 734 uA, over     551 to 651 uA; S11
                 -11.2 to -13.0 dB,      the budget at 1.26 V;   -11.8 to -13.4 dB,
                 gain 14.9 to 15.7 dB,   S11 met, gain 15.6 to   gain 14.8 to 15.5 dB,
                 695 to 742 MHz          16.1 dB, 760 to 799     723 to 767 MHz
                                         MHz
ff, 70 C, wcs    511 to 600 uA; S11      456 to 497 uA; S11      504 to 587 uA; S11
                 -9.0 to -10.1 dB, gain  -7.5 to -7.9 dB, gain   -8.6 to -9.7 dB, gain
                 14.3 to 15.0 dB, 641    14.1 to 14.6 dB, 612    14.1 to 14.7 dB, 630
                 to 678 MHz              to 637 MHz              to 666 MHz
===============  ======================  ======================  ======================

The threshold kind is flat at the corners only because the lock pairs rppd's corner with the
process corner. At the crossings its current reaches 734 uA at ss, 0 C, 1.26 V, over the budget,
and its S11 falls to -7.5 dB at ff, 70 C, 1.14 V. The crossings are not corners of the
specification. The crossings study (doc/crossings.rst) ran them on the extracted block of record
and measured 723.4 uA at ss, 0 C, bcs, 1.26 V and S11 of -6.93 dB at ff, 70 C, wcs, 1.14 V. Both
cases are now corners of the project's own in signoff/lna.toml, with the current's miss on
signoff/pending. The sizer holds the follower share and the loop's margin at the crossings of
1.14 V, and the loop (MB2, MR1, MR2) keeps 100 mV of margin at ss, 0 C, 1.14 V with rppd at bcs.

MB is 6 of M2's unit fingers and carries 9.7 uA at tt. MB2, two fingers, copies 3.2 uA into MR1
(gm/ID 12.3), and RREF from rx is the loop's only resistor.

Predicted against simulated
---------------------------

``lomnas check design/lna`` measures MR2's current at every corner with ngspice on the
schematic. At 81110c1 ngspice reads 2.0 to 4.4 % above the sizer's prediction at the six
corners, and 5 % is the bound. Attempt 2's block read 2.3 to 3.8 %, the mix signed off before it
2.8 % at most, and an earlier threshold sizing 0.4 % at most. tests/test_reference.py holds the
loop's current within 5 % and rx within 10 mV of an ngspice operating point at tt, ss_hot,
ff_hot and ss_cold on a second sizing.

The supply current under mismatch is predicted from the kit's Pelgrom coefficients: MB against
M2, and the reference current's own mismatch (MR1's VT over rx, and MB2 against MB through
MR1's gm/ID). signoff's row supply_current_mismatch measures it on the extracted layout with 30
samples at tt and at sf, the corner that draws most. For the block of 81110c1 the predicted
sigma is 19.4 uA at tt and 19.7 uA at sf. The 30 samples of its whole sign-off run gave 14.1 uA
and 14.5 uA, so the prediction runs 36 % high, on the safe side. On attempt 2's block it ran
10 % high, and on the mix of 79fde39 it agreed within 1 %.

On the extracted block
----------------------

From the whole ``signoff run signoff/lna.toml`` on the views of 81110c1 (extracted "rc"), the dc
bench's reference current (MR2's) against the sizer's prediction, and the startup bench:

=========  ================  ==============  =========  ==============  =============
Corner     Iref uA, bench    predicted       settle_us  injector_ratio  overshoot_pct
=========  ================  ==============  =========  ==============  =============
tt         9.900             9.722           1.90       2.2e-16         2.10
ss_hot     9.605             9.323           2.01       3.8e-17         2.00
ff_hot     9.174             9.144           2.50       1.3e-11         4.59
ss_cold    10.313            10.031          1.05       1.3e-22         2.14
sf         10.667            10.431          1.71       2.1e-18         1.80
fs         9.156             9.041           2.08       5.6e-15         2.73
=========  ================  ==============  =========  ==============  =============

The reference current lies within 3.0 % of the prediction at every corner, and the dc bench's
operating point, with no .nodeset and no .ic, lands in the running state at each. The start-up
rows are met at every corner: the reference settles within 2.5 us (20 us is the limit), the
injector carries at most 1.3e-11 of Iref (0.01), and the overshoot is at most 4.6 % (10 %).
These figures were read with ngspice's trapezoidal rule on the bench's 50 ns step. The bench
now integrates with Gear's method, which on the same step agrees with 1 ns runs and reads the
overshoot lower at the slow corners (doc/crossings.rst, section Start-up at -40 C).

Outside CI, ``make startup-ramps`` runs the same bench on an extracted netlist with ramps of
10 ns and 100 us (each case run on its own with benches/startup_ramps.py, the command the target
runs). When the figures below were made, on attempt 2's block (d452af0), the target also ran the
1 us ramp at the crossings, which ``make crossings`` runs now (doc/crossings.rst). None of them
was run again on attempt 3's block:

===================  =====  ======  ==========  ==============  =============
Case                 VDD    Ramp    settle_us   injector_ratio  overshoot_pct
===================  =====  ======  ==========  ==============  =============
ss_cold              1.2    10 ns   0.17        2.4e-22         15.7
ff_hot               1.2    10 ns   3.70        2.4e-11         47
ss_cold              1.2    100 us  93.2        2.4e-22         0.12
ff_hot               1.2    100 us  93.4        2.4e-11         0.23
ss, 0 C, bcs         1.14   1 us    1.00        4.3e-23         1.13
ss, 0 C, bcs         1.2    1 us    1.00        4.9e-23         1.12
ss, 0 C, bcs         1.26   1 us    1.12        5.7e-23         1.26
ff, 70 C, wcs        1.14   1 us    6.22        9.7e-11         5.29
ff, 70 C, wcs        1.2    1 us    6.48        1.1e-10         5.69
ff, 70 C, wcs        1.26   1 us    6.72        1.3e-10         6.09
===================  =====  ======  ==========  ==============  =============

The reference starts in every case, settles within 6.8 us of a 1 us ramp, and its injector is
off. A supply step of 10 ns overshoots by 15.7 % at ss_cold and 47 % at ff_hot. It charges g2
far faster than the ramp RB1 is sized for, and MB2 copies that charge into the loop. The rows
gate the 1 us ramp of signoff/lna.toml. A faster supply would need RB1 sized for it, or g2 fed
apart from MB. The 100 us ramps (a 150 us record) follow the supply up and settle at 93 us. The
mix signed off before (79fde39) gave 6.7 % and 10.3 % for the 10 ns steps, with half this
block's C1.
