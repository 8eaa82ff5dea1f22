The crossings study
===================

The six corners of the specification lock the passives' corner to the process corner: ss runs
with rppd and MIM at wcs, ff with them at bcs. On silicon the devices and the passives vary
apart, and the chosen bias reference, Iref = VGS(MR1)/RREF with RREF in rppd, follows both. Its
flatness at the six corners comes from the lock, where the two terms cancel. The crossings
study runs every bench of the LNA's sign-off once on the extracted block at the cases that the
specification's range allows and its corners do not hold, and at the kit's extreme
temperatures (-40 and 125 C), which are characterised, not specified.

Cases
-----

The specification's range is 0 to 70 C at 1.2 V plus or minus 5 %. A case inside it is of kind
range, one at -40 or 125 C is characterised. ss_cold and ff_hot run as well, as the harness's
check against signoff.

================  =======  ===========  ==========  ==================  =================
Cases             Process  Temperature  rppd, MIM   Supply              Kind
================  =======  ===========  ==========  ==================  =================
ss_0c_bcs_*       ss       0 C          bcs         1.14, 1.2, 1.26 V   range (crossing)
ff_70c_wcs_*      ff       70 C         wcs         1.14, 1.2, 1.26 V   range (crossing)
ss_0c_wcs_*       ss       0 C          wcs         1.14, 1.26 V        range (ss_cold's
                                                                        supply extremes)
ff_70c_bcs_*      ff       70 C         bcs         1.14, 1.26 V        range (ff_hot's
                                                                        supply extremes)
ss_m40c_wcs_*     ss       -40 C        wcs         1.14, 1.2, 1.26 V   characterised
ff_125c_bcs_*     ff       125 C        bcs         1.14, 1.2, 1.26 V   characterised
ss_cold, ff_hot   ss, ff   0 C, 70 C    wcs, bcs    1.2 V               corner, checked
================  =======  ===========  ==========  ==================  =================

The suffix is the supply in hundredths of a volt. The two crossings are those of the sizer's
specification, at which it predicts each kind of reference.

What was run
------------

From the project's root::

   make crossings CORES=6

which runs ``make views``, then::

   signoff sim signoff/lna.toml dc ac noise iip3 nc startup --corner ss_cold,ff_hot --samples 0 \
       --out build/crossings_signoff -j 6

and then::

   python3 benches/crossings.py build/crossings_signoff/netlists/lna.spice \
       --signoff-values build/crossings_signoff/spec/values.csv -j 6

The signoff sim extracts the layout itself and runs every bench at ss_cold and ff_hot; it exits 1
while a row misses, which the target lets through. The study then runs on the netlist that this
signoff sim extracted and checks its own ss_cold and ff_hot runs against that sim's values, so
the target needs nothing built before it. We ran it on the working tree of 1a8f4df with the
startup bench and the Makefile of 6b0dd31, the commit that adds this document (the views of
377f3a8, the block of record, unchanged since); that startup bench integrates with Gear's method
(see Start-up at -40 C below). The study ran the six benches of signoff/lna.toml (dc, ac, noise, iip3 with its
post script, nc and startup) once at each of the 18 cases, 108 runs in about four minutes of wall
time after about one minute of the signoff sim, one thread per run. It writes
build/crossings/table.md and crossings.csv, and one folder per case and bench.

The harness writes each run as signoff does: the same header (the kit's model sections at the
case's corners, the HBT's typical and the diode's by process, the bond pad, seed 1, the
temperature and ``vdd``), then a copy of the extracted cells, then the deck's own lines, or for
a command bench the same SIGNOFF_* variables and header file. Each figure is set against every
row of signoff/lna.toml that reads it. At ss_cold and ff_hot all 24 figures that rows read (12
rows at each) agree with that signoff sim's values to every digit that both print.

All 108 runs gave their figures. With the trapezoidal bench of 1a8f4df the startup run at
ss_m40c_wcs_114 had stopped in ngspice; see Start-up at -40 C below.

Results
-------

Per case, from the run above (dc, ac and noise benches):

===============  =============  ======  ======  =======  ======  =======  ======  =====
Case             Kind           Idd uA  I4/I3   Sat. mV  S11 dB  Gain dB  BW MHz  NF dB
===============  =============  ======  ======  =======  ======  =======  ======  =====
Limit                           <= 700  >= 0.3  >= 50    <= -10  >= 16    >= 700  <= 4
ss_0c_bcs_114    range          647.7   0.526   91.8     -12.38  15.12    662.1   7.32
ss_0c_bcs_120    range          685.4   0.525   148.6    -12.79  15.41    678.0   7.17
ss_0c_bcs_126    range          723.4   0.523   205.8    -13.20  15.67    693.2   7.05
ff_70c_wcs_114   range          469.7   0.522   141.7    -6.93   13.58    599.4   8.54
ff_70c_wcs_120   range          494.3   0.522   142.9    -7.09   13.87    611.7   8.37
ff_70c_wcs_126   range          519.4   0.521   144.1    -7.26   14.14    623.6   8.21
ss_0c_wcs_114    range          527.5   0.529   122.1    -10.23  14.92    606.0   7.38
ss_0c_wcs_126    range          590.3   0.526   236.9    -10.88  15.51    634.0   7.07
ff_70c_bcs_114   range          588.1   0.518   151.9    -8.48   13.96    656.7   8.36
ff_70c_bcs_126   range          648.9   0.517   154.3    -8.90   14.49    683.8   8.06
ss_cold          corner         558.7   0.527   179.4    -10.56  15.22    620.3   7.22
ff_hot           corner         618.2   0.518   153.1    -8.69   14.23    670.4   8.20
ss_m40c_wcs_114  characterised  530.9   0.529   97.5     -11.54  15.51    615.6   6.64
ss_m40c_wcs_120  characterised  564.3   0.527   154.7    -11.95  15.82    630.8   6.49
ss_m40c_wcs_126  characterised  598.3   0.526   212.2    -12.37  16.10    645.4   6.35
ff_125c_bcs_114  characterised  554.0   0.509   87.0     -6.98   13.36    618.2   9.33
ff_125c_bcs_120  characterised  581.5   0.509   88.3     -7.15   13.63    630.2   9.17
ff_125c_bcs_126  characterised  609.5   0.509   89.5     -7.31   13.89    641.9   9.02
===============  =============  ======  ======  =======  ======  =======  ======  =====

Stretch rows, the startup bench's 1 us ramp with Gear's method, and the dc bench's reference
current (MR2's), which has no row:

===============  =============  ========  ==========  =========  ===========  =======
Case             Kind           IIP3 dBm  NF gain dB  settle us  overshoot %  Iref uA
===============  =============  ========  ==========  =========  ===========  =======
Limit                           >= -15    >= 1        <= 20      <= 10
ss_0c_bcs_114    range          -7.28     0.11        0.93       0.56         13.39
ss_0c_bcs_120    range          -7.18     0.10        0.92       0.68         13.51
ss_0c_bcs_126    range          -7.03     0.09        0.91       0.77         13.63
ff_70c_wcs_114   range          -8.10     0.37        5.70       3.77         7.13
ff_70c_wcs_120   range          -8.09     0.36        5.99       3.99         7.19
ff_70c_wcs_126   range          -8.08     0.35        6.24       4.19         7.25
ss_0c_wcs_114    range          -7.77     0.16        0.92       0.65         10.63
ss_0c_wcs_126    range          -7.66     0.14        0.90       0.85         10.80
ff_70c_bcs_114   range          -7.57     0.31        3.85       3.27         9.27
ff_70c_bcs_126   range          -7.44     0.29        4.23       3.65         9.44
ss_cold          corner         -7.72     0.15        0.91       0.75         10.72
ff_hot           corner         -7.51     0.30        4.05       3.47         9.36
ss_m40c_wcs_114  characterised  -8.16     0.10        0.93       0.41         11.04
ss_m40c_wcs_120  characterised  -8.04     0.09        0.92       0.50         11.13
ss_m40c_wcs_126  characterised  -7.91     0.08        0.91       0.56         11.22
ff_125c_bcs_114  characterised  -7.15     0.41        5.44       5.75         8.25
ff_125c_bcs_120  characterised  -7.12     0.40        5.61       6.03         8.34
ff_125c_bcs_126  characterised  -7.09     0.38        5.76       6.29         8.42
===============  =============  ========  ==========  =========  ===========  =======

The worst case of each row inside the range, among the characterised cases, and at the six
corners of a whole ``signoff run signoff/lna.toml`` on the same working tree, which ended SIGNOFF
OPEN (missed rows marked):

=========================  ================  =========================  =========================  =================
Row                        Limit             Range                      Characterised              Six corners
=========================  ================  =========================  =========================  =================
supply_current             at most 700 uA    723.4, ss_0c_bcs_126,      609.5, ff_125c_bcs_126     624.3, sf
                                             missed
follower_share             at least 0.3      0.517, ff_70c_bcs_126      0.509, ff_125c_bcs_126     0.492, sf
saturation_margin          at least 50 mV    91.8, ss_0c_bcs_114        87.0, ff_125c_bcs_114      153.1, ff_hot
input_match                at most -10 dB    -6.93, ff_70c_wcs_114,     -6.98, ff_125c_bcs_114,    -8.60, ss_hot,
                                             missed                     missed                     missed
gain                       at least 16 dB    13.58, ff_70c_wcs_114,     13.36, ff_125c_bcs_114,    14.23, ff_hot,
                                             missed                     missed                     missed
bandwidth                  at least 700 MHz  599.4, ff_70c_wcs_114,     615.6, ss_m40c_wcs_114,    593.7, ss_hot,
                                             missed                     missed                     missed
noise_figure               at most 4 dB      8.54, ff_70c_wcs_114,      9.33, ff_125c_bcs_114,     8.46, ss_hot,
                                             missed                     missed                     missed
iip3 (stretch)             at least -15 dBm  -8.10, ff_70c_wcs_114      -8.16, ss_m40c_wcs_114     -7.90, sf
nf_gain_from_m5 (stretch)  at least 1 dB     0.09, ss_0c_bcs_126,       0.08, ss_m40c_wcs_126,     0.15, ss_cold,
                                             missed                     missed                     missed
reference_start            at most 20 us     6.24, ff_70c_wcs_126       5.76, ff_125c_bcs_126      4.05, ff_hot
startup_off                at most 0.01      1.2e-10, ff_70c_wcs_126    8.2e-9, ff_125c_bcs_126    2.2e-11, ff_hot
reference_overshoot        at most 10 %      4.19, ff_70c_wcs_126       6.29, ff_125c_bcs_126      3.47, ff_hot
=========================  ================  =========================  =========================  =================

The range column leaves out ss_cold and ff_hot, which are in the six corners' column. The whole
run extracts the layout again, and its netlist is not the study's byte for byte: at the four
cases that both ran (ss_cold, ff_hot and the two crossings that are now corners of the project's
own) its bandwidth is 0.17 to 0.25 MHz below the study's, and its other figures of the twelve
rows lie within 0.003 of the study's in each row's unit.

What the crossings show
-----------------------

The reference follows rppd. At 1.2 V, Iref at ss, 0 C with rppd at bcs is
26 % above ss_cold's (13.51 against 10.72 uA), and at ff, 70 C with rppd at wcs 23 % below
ff_hot's (7.19 against 9.36 uA). A feasibility study on a parametric netlist, made before the
block was sized, gave +28 % and -25 %. The block's
current inside the range spans 469.7 to 723.4 uA, against 527.5 to 648.9 uA over the range's
cases that keep the lock's pairing.

Supply current
   Missed at one case, ss_0c_bcs_126 (723.4 uA); ss_0c_bcs_120 draws 685.4 uA. The six corners
   meet it, 624.3 uA at sf at most. ss_0c_bcs_126 is now a corner of the project's own in
   signoff/lna.toml, so every whole sign-off run measures it, and the miss stands on
   signoff/pending as lna:spec:supply_current.

S11, gain, bandwidth and noise figure
   Worst inside the range at ff_70c_wcs_114: S11 -6.93 dB, gain 13.58 dB, bandwidth 599.4 MHz
   and NF 8.54 dB. These four rows already miss at the six corners (S11 at tt, ss_hot, ff_hot and
   fs, the others at all six) and stand on signoff/pending; the crossing moves their worst
   figures, except the bandwidth, whose worst stays at ss_hot (593.7 MHz). ff_70c_wcs_114 is now
   the second corner of the project's own, and the pending lines give its figures. S11 is met
   at every ss case and missed at every ff case; the gain is met only at ss_m40c_wcs_126 (16.10
   dB, characterised).

Other rows
   The follower share, the saturation margin and the three start-up rows are met at every case.
   IIP3 is met everywhere (-8.16 dBm at worst); the noise figure gained from M5 is 0.08 to 0.41
   dB, missed everywhere, as at the corners (The stretch benches, section The noise figure
   gained from M5).

The design is not re-sized in this step. The threshold reference follows rppd because RREF is
an rppd resistor, and the sizer chose it by the six corners: the kind
with the best worst margin of the current, S11, gain and bandwidth there, with each kind's
crossing misses printed beside it (The bias reference, section The choice). The crossing misses
were predicted, and the study measures them:

=================  ===============  =====================  =====================  ==================
Crossing,          Figure           Attempt 3's sizing     The block of record's  Measured
1.14 to 1.26 V                      (The bias reference)   sizing sheet
=================  ===============  =====================  =====================  ==================
ss, 0 C, bcs       supply uA        666 to 734             633 to 706             647.7 to 723.4
                   S11 dB           met                    -12.70 to -13.53       -12.38 to -13.20
                   gain dB          15.6 to 16.1           14.75 to 15.30         15.12 to 15.67
                   bandwidth MHz    760 to 799             696 to 735             662.1 to 693.2
ff, 70 C, wcs      supply uA        456 to 497             464 to 513             469.7 to 519.4
                   S11 dB           -7.5 to -7.9           -7.04 to -7.39         -6.93 to -7.26
                   gain dB          14.1 to 14.6           13.35 to 13.92         13.58 to 14.14
                   bandwidth MHz    612 to 637             619 to 647             599.4 to 623.6
=================  ===============  =====================  =====================  ==================

The bias reference gives the predictions of attempt 3's sizing (81110c1) on the schematic: 734
uA at ss, 0 C, bcs, 1.26 V and S11 of -7.5 dB at ff, 70 C, wcs, 1.14 V. The block of record was
sized again in attempt 4 (377f3a8), and its own sizing sheet (section Bias reference, with the
wiring model) predicts 706 uA and -7.04 dB there. Against that sheet the extracted block draws
1.2 to 2.5 % more current at the crossings, its S11 is 0.1 to 0.3 dB worse, its gain 0.2 to 0.4
dB higher and its bandwidth 3 to 6 % lower; the last three lie about as far from the sheet as at
tt and ss_hot (the sheet's section Predicted against extracted).

Start-up at -40 C
-----------------

All but the last paragraph of this section give what we found with the startup bench of 1a8f4df,
which integrated with the trapezoidal rule. In an earlier run of the study, on the netlist that a
whole signoff run of ea10b88's working tree had extracted from the same views, that bench stopped at
ss_m40c_wcs_114 in ngspice with ``Timestep too small; time = 6.12653e-07, timestep = 6.25e-20:
trouble with node "in"``, and gave no start-up figures there. The simulator failed, not the block.
We reran that run's own deck (startup_run.sp in its run folder) with one change each, and ran
benches/startup_ramps.py on the same netlist with other ramps and at neighbouring cases, at the
working tree of 1a8f4df:

========================================================  =========  ===========
Run at ss, -40 C, wcs, 1.14 V                             settle_us  overshoot %
========================================================  =========  ===========
Bench of 1a8f4df (1 us ramp, trapezoidal, 50 ns step)     stopped    stopped
``.options method=gear``                                  0.93       0.41
``.options reltol=1e-4``                                  1.00       1.59
reltol 1e-4, abstol 1e-13, vntol 1e-7, chgtol 1e-16       0.93       0.42
Step at most 10 ns                                        0.95       0.79
Step at most 1 ns, 2 us record                            -          0.41
Ramp of 0.5 us                                            0.47       0.62
Ramp of 0.9 us                                            0.90       0.98
Ramp of 0.95 us                                           0.88       0.94
Ramp of 1.05 us                                           0.98       0.49
Ramp of 1.1 us                                            1.03       0.52
Ramp of 2 us                                              1.87       0.49
========================================================  =========  ===========

Every changed run starts the reference. Those of 50 us end at 11.04 uA, the dc bench's Iref at this
case, with the injector at 1.2e-26 of it; the overshoot of the 1 ns run is taken against that
current, since its record is too short for the bench's final window. The bench of 1a8f4df ran at
the neighbouring cases: 1.13 V and 1.15 V at -40 C, and -39 C and -41 C at 1.14 V, each settled at
1.00 us with 1.9 to 2.0 % of overshoot. The failure repeated exactly when the harness reran the
case alone.

In the 1 ns run the loop carries 0.09 uA at 0.600 us, with VDD at 0.68 V, and turns on within
25 ns: 0.61 uA at 0.650 us, 6.65 uA at 0.675 us (ry from 0.35 to 0.74 V), then 11.09 uA at the
ramp's end. The node in moves smoothly over that time, from 0.347 to 0.369 V. The bench's run
failed at 0.613 us, as the loop's current began this rise, with the trapezoidal method and its
step capped at 50 ns. We did not find why this one case fails and its neighbours do not; each
change to the method, the tolerances, the step or the ramp above clears it.

The startup bench now integrates with Gear's method (``.options method=gear``, in the commit
that adds this document). On its 50 ns step the trapezoidal rule read the
overshoot at ss_cold as 2.15 % against 0.75 % on a 1 ns step (3.61 % against 3.47 % at ff_hot),
and it stopped on a too small step at this case; Gear's method on the same 50 ns step agrees with
the 1 ns runs within 0.01 points at ss_cold, ff_hot and this case. With it the case runs: in the
study's run above the reference settles at 0.93 us with 0.41 % of overshoot, as in the table's
Gear row, and the injector carries 1.2e-26 of the final current. Against the earlier,
trapezoidal run the overshoot fell by 0.40 to 1.45 points at the ss cases and by 0.08 to 0.24
points at ff, 70 C, and rose by less than 0.01 points at ff, 125 C; the settling time fell by up
to 0.10 us at the ss cases (at ss_cold from 1.00 to 0.91 us) and moved by less than 0.01 us at
the ff cases.

The startup-ramps runs
----------------------

The six 1 us cases that ``make startup-ramps`` ran at the crossings (ss, 0 C, bcs and ff, 70 C,
wcs at 1.14, 1.2 and 1.26 V) have moved to this study, and that target keeps only its 10 ns and
100 us ramps. Here they ran on the block of record with the gated bench's 50 ns step and Gear's
method. The reference settles within 0.91 to 0.93 us at ss, 0 C, bcs and 5.70
to 6.24 us at ff, 70 C, wcs, and overshoots by 0.56 to 0.77 % and 3.77 to 4.19 %. The
startup-ramps table in The bias reference (section On the extracted block) is from attempt 2's
block (d452af0), run with a 10 ns step and the trapezoidal rule; its 10 ns and 100 us ramps at
ss_cold and ff_hot were not run again here.

What was not run
----------------

- No mismatch at the crossings: the rows noise_figure_mc, supply_current_mismatch,
  follower_share_mismatch, bandwidth_mismatch and gain_mismatch sample mismatch, and the study
  runs each case once with seed 1 and no mismatch.
- Area is not a per-case figure: the row reads the layout (lna.area_um2, 17,521.2 um2 in the
  whole signoff run above).
- The kit's extreme temperatures only with the lock's pairing (ss with wcs at -40 C, ff with bcs
  at 125 C), not with the passives crossed.
- The supply extremes only at ss_cold's and ff_hot's conditions and at the two crossings; tt,
  ss_hot, sf and fs at 1.14 and 1.26 V, and the other pairings (ss at 70 C with bcs, ff at 0 C
  with wcs), were not run.
- The schematic, and ramps other than 1 us within the study.
