Noise figure under mismatch, 300 samples
========================================

The specification's stretch row noise_figure_mc asks for a noise figure of at most 4.5 dB as the
mean plus three sigma of 30 fixed-seed mismatch samples at tt, and every whole sign-off run
measures it so. We ran the same noise bench over 300 samples once, outside CI, to see how far
the 30-sample figure can be trusted and where the samples fall against the binding noise_figure
row (at most 4.0 dB) and the stretch row's 4.5 dB.

What was run
------------

From the project's root, on the views of commit ea10b88 (build/lna/lna.gds and lna.spice, the
same drawing record for record as ``make views`` writes at that commit, bar its time stamps)
with the benches of 1a8f4df, the commit that adds this study::

   PDK=ihp-sg13g2 signoff sim signoff/lna.toml noise --corner tt --samples 300 --out <run folder> -j 3
   python3 benches/mc300.py <run folder> --samples 300

benches/noise.sp is unchanged from ea10b88, whose layout and noise bench are those of 377f3a8,
the block of record. The command runs the noise bench alone. signoff extracts the layout itself (parasitics "rc") and runs the noise bench once
without mismatch and once for each of seeds 1 to 300; the run took 3 min 9 s of wall time on 3
of the machine's 8 cores. The make target mc300 runs the same two commands into build/mc300.

benches/mc300.py reads nf_max_db from each sample's run.log, leaves out the run without
mismatch, and checks its own mean plus and less three sigma against the noise_figure_mc row that
signoff wrote into spec/values.csv. Both use the sample standard deviation (n - 1), as signoff
does; the population's would give 7.7874 dB here in place of 7.7878 dB, and the script would
refuse it. A yield is the share of samples at or below the limit.

Results
-------

nf_max_db, the worst noise figure from 100 to 600 MHz, at tt on the extracted layout:

=================================  ====================
Figure                             Value
=================================  ====================
Without mismatch                   7.5889 dB
Mean of 300 samples                7.5683 dB
Sigma                              0.0732 dB
Mean plus three sigma              7.7878 dB
Mean less three sigma              7.3488 dB
Least sample                       7.3110 dB (seed 6)
Greatest sample                    7.7525 dB (seed 280)
Yield at 4.0 dB (noise_figure)     0 of 300, 0 %
Yield at 4.5 dB (noise_figure_mc)  0 of 300, 0 %
=================================  ====================

The mean plus three sigma of 30 samples, against the 300-sample figure of 7.7878 dB:

=====================================================  ==================
Samples                                                Mean plus 3 sigma
=====================================================  ==================
Whole sign-off run of 377f3a8 (attempt 4, run D)       7.80 dB
Seeds 1 to 30 of this run                              7.7978 dB
Ten disjoint sets of 30 seeds of this run              7.758 to 7.810 dB
=====================================================  ==================

Reading
-------

The noise_figure row itself is missed at tt on the extracted layout: the run without mismatch
gives 7.59 dB, and the whole sign-off run of 377f3a8 gives 8.46 dB at ss_hot, its worst corner
(Attempts on the binding rows, attempt 4). Mismatch spreads the figure by only 0.22 dB at three
sigma, so no sample comes near either limit: the least sample lies 3.3 dB above 4.0 dB and
2.8 dB above 4.5 dB. The yields of zero come from the nominal design, not from mismatch, and
they will stay at zero until the noise figure itself falls by more than 3 dB.

The 30-sample statistic is a fair estimate here. The figure of the block of record, 7.80 dB,
lies 0.01 dB above the 300-sample one, and sets of 30 seeds drawn from this run give 7.76 to
7.81 dB. The sigma of seeds 1 to 30 (0.0795 dB) is a little larger than that of all 300
(0.0732 dB), and no sample of the 300 lies beyond the mean plus three sigma.

The extraction is not identical from run to run. A first trial of the same command with 30
samples extracted a netlist that attaches some wiring capacitors to other pieces of their nets,
and its samples came out 0.0026 to 0.0030 dB below the same seeds here (7.7952 dB for the mean
plus three sigma). Differences of this size do not bear on the reading above.

We ran only tt, as the row asks; the other corners, the schematic and other draws of seeds
(``--seed``) were not run with 300 samples.
