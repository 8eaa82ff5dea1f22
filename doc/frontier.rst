Noise figure against supply current
===================================

The noise row (at most 4.0 dB from 100 to 600 MHz at every corner) and the current row (at most
700 uA) are the central trade of the LNA. We ran the sizer over current budgets from 400 to
1400 uA and simulated each result's noise with ngspice. The row is out of reach at 700 uA in
this topology. It misses by about 1 dB even when the match, gain, bandwidth and area are given
up, and by 4.5 dB for the sized block, which spends its current on them.

Method
------

At each budget two searches run, each as ``lomnas size`` ran at commit 6fb484a, from seeds 1, 2
and 3 at 40 generations. The sizer's ranges have widened since (doc/sizer.rst, attempt 3 in
doc/attempts.rst), and the frontier was not run again with them:

=========  ===========================================================================
Mode       Rows held beside the noise row
=========  ===========================================================================
sizer      every binding row, as in ``lomnas size``: the current at every corner, the
           area, the follower share (also under mismatch), the saturation margin, and then
           S11, gain and bandwidth at ss_hot and ss_cold
bound      only the current at every corner, the follower share (also under mismatch) and
           the saturation margin. S11, gain, bandwidth and area are left free, so this is
           the least NF that the search finds for any sizing of the topology at that current
=========  ===========================================================================

The budget is the current at the corner that draws most (ff_hot with rppd bcs), not at
typical. The typical current is 74 to 94 % of it. Above 700 uA the search's ranges for the
inverter's and M3's currents grow in proportion to the budget, so that they do not cap the
result. Each result was netlisted by xschem and run through the noise bench at ss_hot and
ff_hot beside its prediction.

The figures below are from this command at commit 6fb484a, on the tables that ``make tables``
built there::

   lomnas frontier specs/lna.toml --budgets 400,500,600,700,800,900,1000,1200,1400 \
       --jobs 6 --csv doc/frontier.csv --png doc/frontier.png --folder <run folder>

doc/frontier.csv holds every point (typical and ff_hot current, NF at ss_hot and ff_hot,
predicted and simulated, and the sizer's S11, gain, bandwidth and follower share at their worst
corners), and doc/frontier.png draws NF at ss_hot.

.. image:: frontier.png

Results
-------

NF at ss_hot, worst from 100 to 600 MHz, predicted by the sizer's model and simulated by
ngspice on the schematic:

=========  ================  ================  =================================
Budget uA  Sizer: model, dB  Bound: model, dB  Rows the sizer misses besides NF
           (ngspice)         (ngspice)
=========  ================  ================  =================================
400        11.00 (10.86)     7.53 (7.41)       S11, gain, bandwidth
500        9.84 (9.65)       6.42 (6.43)       S11, gain, bandwidth
600        9.32 (9.29)       5.68 (5.53)       S11, gain, bandwidth
700        8.49 (8.59)       5.03 (5.02)       S11, gain, bandwidth
800        8.25 (8.30)       4.70 (4.65)       S11, bandwidth
900        8.08 (8.16)       4.30 (4.24)       S11, bandwidth
1000       7.00 (6.99)       4.10 (4.02)       none
1200       5.86 (5.78)       3.50 (3.44)       none
1400       5.25 (5.23)       3.27 (3.20)       none
=========  ================  ================  =================================

The model and ngspice agree within 0.2 dB at every point, at ss_hot and at ff_hot.

Where 4.0 dB falls
------------------

At ss_hot, 4.0 dB is reached only by the bound, between 1000 and 1200 uA. Read off linearly
between the two points, it falls at about 1030 uA by the model and 1005 uA by ngspice. That is
about 1.5 times the specification's 700 uA, and those sizings give up the match (S11 near
-3 dB) and the bandwidth (under 530 MHz) to get there. The sizer, which also holds S11, gain
and bandwidth, stays at 5.25 dB even at 1400 uA. At 700 uA the bound is 5.03 dB, and the sized
block 8.49 dB predicted and 8.78 dB on the extracted layout (``signoff run signoff/lna.toml`` at
commit 9c70fe8, whose sized views are those of this run's 700 uA point).

Which term dominates
--------------------

At 700 uA the auxiliary pair dominates. For the bound's design at 700 uA the model splits
F - 1 = 2.10 at ss_hot and 300 MHz into f2 = 2.00 (M3 0.99, M5 0.88, M4 0.12), f_rf = 0.08,
f1 = 0.02 (the main stage cancels) and gate feeds under 0.01. For the sized block the same split
is f2 = 5.47 of 5.66 (design/lna/sheet.md). The sized block chases S11 and the bandwidth with
the shortest RF the search allows (400 ohm) and a follower carrying 42 % of I3. Cancellation
then ties gm4 to (gm3 + gm5)/(1 + RF/RS), so G_core stays small against the auxiliary pair's
own noise. M5 is a pmos whose noise coefficient in the tables is about 1.25, against 0.75 for
M3.

The split of the bound was computed by the sizer's model on that point's netlist from the run
folder. The split of the sized block is the sizer's own sheet.

What this does not show
-----------------------

The bound is the best that this search found, not a proof, and a single search depends on its
seed (doc/sizer.rst). Both curves are on the schematic. The extracted layout adds about 0.3 dB
at ss_hot for the sized block and costs the bandwidth more (586 MHz predicted, 463 MHz
extracted). The bias is the supply-referenced reference of the first block. The threshold and
mix kinds (doc/reference.rst) change the ratio between typical and ff_hot current on which every
budget here rests, and the frontier was not run with them.
