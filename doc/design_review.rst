Design review
=============

The plan of the LNA went through two reviews before the first block was built: one by three
reviewers who worked the plan by hand and with small simulations, and a second, by reading only,
of the plan and the specification. This table keeps each finding with its fix and with the test
or run that covers it in the project as it stands. A finding whose covering part is not built
yet says so, and the part stands on signoff/pending. The figures of the hand-sized block are
from the runs named in the Results section of doc/hand_sizing.rst; those of the sized block are
from design/lna/sheet.md (the sizer's prediction) and from the run named in doc/sizer.rst.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - M4's source is OUT and its body the substrate, so VSB4 is 0.65 to 0.8 V; a table that
       stops at 0.6 V stops the sizer on M4.
     - high
     - The table grid reaches 0.9 V. The sizer's model never looks outside the grid, and
       ``lomnas check`` holds every device's VSB (M4's is OUT) and every lookup of the sizer
       inside it at every corner.
     - tests/test_full_tables.py (M4's lookup at VSB = 0.75 V at every corner),
       tests/test_lookup.py (a VSB just past the grid fails), tests/test_check.py (the table
       range invariant just inside and just outside), and ``lomnas check`` in the
       swap_gm3_gm4 fault's clean run.
   * - 2
     - Iref = (VDD - VSG,B)/RREF rises about 25 % at ff_hot with rppd bcs, so 600 uA at tt is
       over 700 uA there.
     - high
     - The sizer holds the current at every corner (also under mismatch), with 2 % of margin
       ahead of every other row, and chooses the kind of reference with the corners in view
       (doc/reference.rst). The sized block, with the threshold kind, is predicted to draw
       592 uA at tt and 624 uA at sf, the corner that draws most (design/lna/sheet.md).
     - The dc bench at all six corners in signoff (supply_current), and ``lomnas check``'s
       current budget at every corner.
   * - 3
     - RB2's noise at M5's gate is not cancelled; 20 kOhm with 1 pF adds 0.6 to F.
     - high
     - The sizer sets RB2 and RB3 so that 1/(w^2 C^2 RB) is 5 ohm at 100 MHz, with C the
       coupling capacitor plus the gate, and predicts each gate feed as its own noise term
       (f_rb2 with the replica node r behind RB2, f_rb3).
     - tests/test_model.py (the gate-feed term against a hand case), ``lomnas check`` (each
       term against ngspice at the band's ends and its geometric centre), and the noise bench
       at six corners.
   * - 4
     - ngspice-45's resistor temp=16.85 gives 317 K, so NF reads high by 0.16 dB.
     - medium
     - The bench's source resistor is noiseless (noisy=0) and F = 1 + the remaining
       input-referred noise over 4 k T0 RS.
     - tests/test_benches.py: the noise bench on a matched pad of loss 2 reads 3.01 dB with the
       pad at 290 K and 3.39 dB with the pad at 70 C.
   * - 5
     - Grounding M5's gate for the comparison without M5 leaves its channel noise and C2's load.
     - medium
     - M5 becomes a noiseless current source with its gate capacitance at g5.
     - The nc bench at every corner in signoff (nf_gain_from_m5, doc/stretch.rst) and
       tests/test_nc_bench.py.
   * - 6
     - I4 = I3 - I5 from mirrors at unlike drain voltages falls to 0.13 I3 at ss_cold.
     - high
     - M5 is biased from the replica M3R/M5R. follower_share (I4/I3 at least 0.3) is a row of
       the project at every corner, and follower_share_mismatch at tt and ss_hot.
     - The dc bench at six corners and 30 mismatch samples in signoff, and the crossings
       study (doc/crossings.rst): I4/I3 is 0.517 at worst inside the range, and 0.529 and
       0.526 at ss, 0 C, 1.14 V with the passives at wcs and at bcs.
   * - 7
     - The noise budget does not close: 4.0 dB at ss_hot needs about 13 mS of gm3 + gm5.
     - high
     - No limit eased. The sizer's model carries T/T0, the tables' gamma and the gate feeds.
       Its frontier (doc/frontier.rst) is the first recorded attempt on the row, which stays
       on signoff/pending with its best figure.
     - The noise bench at six corners; ``lomnas frontier`` with ngspice's NF at each point.
   * - 8
     - Rin follows equation (2), (RF + ro)/(1 + gm12 ro); S11 is near -9.4 dB at ss_hot.
     - high
     - The sizer's model takes Rin from equation (2) with ro and the capacitances at X with
       their Miller terms, and holds S11 at ss_hot and ss_cold. The sized block still misses
       at ss_hot, and the row is on signoff/pending with its value.
     - The ac bench at six corners (input_match), and tests/test_size.py (predicted S11, gain
       and f3dB against the ac bench at one design point).
   * - 9
     - Cout is about 0.385 pF, so the 700 MHz pole needs Gout of 1.7 mS; at ss_hot the
       bandwidth was 560 MHz.
     - high
     - v0 gives M4 103 uA in 36 um to hold Gout at the slow corners, at the cost of gain. The
       schematic meets the row (782 MHz at ss_cold), but the wiring capacitance at y brings the
       extracted block to 522 MHz (doc/layout.rst); the row is on signoff/pending.
     - The ac bench at six corners (bandwidth) and bandwidth_mismatch at tt and ss_hot.
   * - 10
     - C1 against M2's Miller-multiplied gate capacitance needs 23 pF for a 5 % loss.
     - high
     - v0 trades C1 at 5.4 pF against area; the loss is carried in the hand calculation.
     - signoff's lna.area_um2 (area), beside the sizer's area estimate in design/lna/sheet.md;
       the coupling factors a1 to a3 are printed there too.
   * - 11
     - Halving W4 moves NF by only 0.15 to 0.3 dB, while the NF row already fails.
     - medium
     - Two more fault entries hold the cancellation itself: the cancel bench on the extracted
       block and ``lomnas check`` on the views written under the fault. The entry on the noise
       row waits for a row that the clean block meets (doc/faults.rst).
     - The m4_half_width and m4_half_width_check [[fault]] entries in signoff/lna.toml;
       lomnas:fault_m4_half_width_noise on signoff/pending with its measured shift.
   * - 12
     - The swapped-gm fault would end in a lookup error, which is no catch.
     - medium
     - The sizer solves the cancellation step before any width that depends on it, and ends
       a search in which no choice meets it with the cancellation message.
     - The swap_gm3_gm4 [[fault]] in signoff/lna.toml (``make size check`` on a copy with
       the patch), and tests/test_size.py (an infeasible choice, and the patched sizer on a
       copy, end with the message and no traceback).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - The pad test of the noise bench wanted 3.01 dB at 70 C. A correct bench reads
       1 + 343/290, 3.39 dB, there; a bench that held the source at 70 C would read 3.01 dB and
       pass, and would read the LNA's NF 0.45 dB low at ss_hot.
     - high
     - The test expects 3.39 dB for the pad at 70 C and 3.01 dB for the pad at 290 K.
     - tests/test_benches.py (both temperatures, and a case that a 3.01 dB reading at 70 C
       fails).
   * - 2
     - Offset in the replica pairs can raise I5 and starve M4, losing gm4 and the bandwidth;
       the corners have no mismatch.
     - high
     - Rows of the project with 30 fixed-seed mismatch samples, mean less three sigma, at tt
       and ss_hot: follower_share_mismatch, bandwidth_mismatch and gain_mismatch. The sizer
       holds I4/I3 less three sigma of the kit's mismatch at tt and ss_hot and chooses the
       replica's fingers for it (doc/sizer.rst).
     - signoff's spec check on those rows; tests/test_size.py (the mismatch sigma by hand).

Review of the bias change
-------------------------

After the first block, the plan let the sizer choose the kind of bias reference, and a review of
that change found four cases (the design review, section Review of the bias change). The sized
block now uses the threshold-referenced bias with its start-up (doc/reference.rst), so all four
apply.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - B1
     - The start-up switch MS2 holds its node near 5 mV, so a saturation row over every
       conducting transistor fails a healthy block.
     - high
     - The dc bench leaves every device with a terminal on st (MS1, MS2, MS3) out of the
       saturation margin, whichever of its terminals extraction names drain; startup_off holds
       the injector instead. The first whole run on an extracted block with the loop read
       -146 mV at ff_hot, from MS2 written with drain and source swapped, which the first form
       of the rule (st on drain or gate) missed.
     - tests/test_dc_bench.py (MS2 in triode in both terminal orders holds no margin), the dc
       bench and the startup bench at every corner in signoff.
   * - B2
     - MB of one finger mirrored 1:58 into M2 spread the block's current by 35 uA (one sigma)
       under mismatch, and no row watched it.
     - high
     - MB is 4 to 8 of M2's unit fingers (2 uA each at tt), centred in the PMOS row; the sizer
       holds the supply current plus three sigma of MB against M2 and of the reference's own
       mismatch; the row supply_current_mismatch (30 samples at tt and ff_hot) gates it.
     - signoff's spec check on supply_current_mismatch; the layout script's check that MB's
       halves sit together on the axis (tests/test_layout_checks.py).
   * - B3
     - At the crossings the threshold reference moves by +28 % and -25 %; its flatness at the
       corners comes from the lock pairing rppd's corner with the process corner.
     - medium
     - The sizer sizes all three kinds, prints each one's crossing figures beside its corner
       margins, and holds the loop's margin at the crossings of 1.14 V. The threshold kind was
       chosen by its corners; its crossing misses (738 uA at ss, 0 C, 1.26 V and S11 of
       -6.6 dB at ff, 70 C, 1.14 V, predicted) are stated beside it.
     - design/lna/sheet.md (section Bias reference) and doc/reference.rst; the crossings study
       on the extracted block (doc/crossings.rst) measured +26 % and -23 % of Iref, 723.4 uA
       at ss, 0 C, bcs, 1.26 V and S11 of -6.93 dB at ff, 70 C, wcs, 1.14 V; both cases are
       corners of the project's own in signoff/lna.toml, the current's miss on
       signoff/pending.
   * - B4
     - CB at vb was said to set the loop's pole; the pole is at MR1's drain, and vb reaches
       only g2.
     - medium
     - No compensation: on the extracted block the reference settles within 4.5 us, with at
       most 5.0 % of overshoot. The overshoot on a 1 us ramp comes from g2's charge through
       RB1, not from the loop's pole (1 pF at ry moved it by 0.2 to 2.3 points), so RB1 is
       sized for it. CB is left out: RB1 keeps vb's ripple off g2 in the band, so CB could not
       act there. The predictor's RB2 term is referred to r.
     - reference_overshoot in signoff/lna.toml; ``lomnas check`` (f_rb2 with r, term by term).

Review of the third plan change
-------------------------------

The plan then gained a cancellation row measured on the extracted block and the faults as
[[fault]] entries, among other steps. A review of that change worked it with ngspice on the
sized block of that time and found five cases (the design review, section Review of the third
plan change). Its figures are of that block, whose RF was a 0.5 by 0.51 um strip. Today's RF is
1.0 by 0.81 um (design/lna/sizing.toml).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - T1
     - With RF cut at Y, X falls to a few mV and the block draws 15 uA. A dc bench that skips
       transistors under 1 uA reads only the reference and passes.
     - high
     - The dc bench holds M1, M2, M3, M4, M5, M3R and M5R whatever their current, and fails
       when one is missing. The cancellation ratio has a bench of its own, so a missing RF
       voids only that figure.
     - rf_open_bias (spec:saturation_margin) and rf_open_lvs (lvs) in signoff/lna.toml;
       tests/test_dc_bench.py runs the open-RF schematic netlist at all eight corners. Its run
       on the dc bench of f121ee0 read -116 to -147 mV, and the same test on the dc bench of
       3684dcc read 163 to 302 mV.
   * - T2
     - M4 has two fingers, so halving their count cannot be drawn, and a patch to generated
       views stops applying at the next resize.
     - medium
     - The fault halves M4's finger width in lomnas/views.py, the tool that writes the views,
       and ``lomnas views`` writes every view from a committed sizing with no search.
     - m4_half_width (spec:cancellation) and m4_half_width_check (``make check``);
       tests/test_size.py (``lomnas views`` writes the committed views again).
   * - T3
     - S21 in 50 ohm is about 20 dB below the ac bench's gain into 0.2 pF, so a correct
       Touchstone file fails a direct comparison.
     - medium
     - S-parameters behind the bench's ideal DC blocks, compared with the ac bench after
       loading port 2 with 0.2 pF.
     - Not built yet: comes with the datasheet (lomnas:datasheet on signoff/pending).
   * - T4
     - The locked switch rows read sw.il_max_db and sw.iso_min_db, so a bench named spdt
       would give them no figure.
     - medium
     - The switch's bench is named sw.
     - Not built yet: comes with the switch (spdt:* on signoff/pending).
   * - T5
     - rppd adds rzspec/w at each end, so sheet resistance alone gave 262 ohm for the strip
       of that time, against 399 ohm from ngspice. A hand check that loose would pass a bench
       reading half.
     - medium
     - The hand value is rsh l/(w + 6 nm) + 2 rzspec/w. For today's strip that is 279.3 ohm
       against 278.1 ohm from ngspice at tt (-0.44 %, the run of tests/test_cancel_bench.py on
       f121ee0), where sheet resistance alone gives 210.6 ohm.
     - tests/test_cancel_bench.py (RF from its segments within 2 % of the formula, with the
       kit's rsh and rzspec read from its model file, and sheet resistance alone outside it).
