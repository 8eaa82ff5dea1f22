Design review
=============

The plan of the LNA went through two reviews before the first block was built: one by three
reviewers who worked the plan by hand and with small simulations, and a second, by reading only,
of the plan and the specification. This table keeps each finding with its fix and with the test
or run that covers it in the project as it stands. A finding whose covering part is not built
yet says so, and the part stands on signoff/pending. The measured figures quoted here are from
the runs named in the Results section of doc/hand_sizing.rst: ``signoff run signoff/lna.toml``
on the extracted layout, and ``signoff sim ... --schematic`` for the schematic.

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
     - The table grid reaches 0.9 V and is checked against the highest predicted OUT.
     - Not covered yet: comes with the gm/ID tables (lomnas:tables on signoff/pending).
   * - 2
     - Iref = (VDD - VSG,B)/RREF rises about 25 % at ff_hot with rppd bcs, so 600 uA at tt is
       over 700 uA there.
     - high
     - The v0 block is held near 550 uA at tt; its supply current at ff_hot is 677 uA on the
       extracted layout.
     - The dc bench at all six corners in signoff (supply_current).
   * - 3
     - RB2's noise at M5's gate is not cancelled; 20 kOhm with 1 pF adds 0.6 to F.
     - high
     - RB2 and RB3 are 200 um of rppd (about 102 kOhm) with C2 = C3 = 2.7 pF, so
       1/(w^2 C^2 RB) is 3.4 ohm at 100 MHz. CB decouples the reference node.
     - The noise bench at six corners. The predictor's gate-feed term and its unit test come
       with the sizer.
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
     - Not covered yet: comes with the nc bench (lomnas:bench_nc).
   * - 6
     - I4 = I3 - I5 from mirrors at unlike drain voltages falls to 0.13 I3 at ss_cold.
     - high
     - M5 is biased from the replica M3R/M5R. follower_share (I4/I3 at least 0.3) is a row of
       the project at every corner, and follower_share_mismatch at tt and ss_hot.
     - The dc bench at six corners and 30 mismatch samples in signoff. The crossings at ss,
       0 C, 1.14 V come with the crossings study (lomnas:crossings).
   * - 7
     - The noise budget does not close: 4.0 dB at ss_hot needs about 13 mS of gm3 + gm5.
     - high
     - No limit eased. The v0 block misses the noise row widely and says so on
       signoff/pending. The frontier of NF against current comes with the sizer.
     - The noise bench at six corners; the frontier run (lomnas:sizer).
   * - 8
     - Rin follows equation (2), (RF + ro)/(1 + gm12 ro); S11 is near -9.4 dB at ss_hot.
     - high
     - v0 was sized with ro in Rin (doc/hand_sizing.rst). It still misses: -8.45 dB at ss_hot on
       the schematic and -6.87 dB extracted; the row is on signoff/pending with its value.
     - The ac bench at six corners (input_match).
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
     - signoff's lna.area_um2 (area). The sizer's area estimate comes with the sizer.
   * - 11
     - Halving W4 moves NF by only 0.15 to 0.3 dB, while the NF row already fails.
     - medium
     - A second fault entry runs the invariant check on the rebuilt design.
     - Not covered yet: comes with the faults (lomnas:fault_m4_half_width).
   * - 12
     - The swapped-gm fault would end in a lookup error, which is no catch.
     - medium
     - The sizer checks cancellation before any dependent lookup.
     - Not covered yet: comes with the sizer (lomnas:fault_swap_gm3_gm4).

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
       is to carry replica mismatch when it sets I4 and the replica's area.
     - signoff's spec check on those rows. The sizer's part comes with the sizer.
