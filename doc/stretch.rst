The stretch benches: IIP3 and the noise figure gained from M5
==============================================================

The specification has two stretch rows that need benches of their own: iip3 (at least -15 dBm
from a two-tone transient) and nf_gain_from_m5 (at least 1.0 dB of noise figure gained against
the same circuit without M5). Both run in every whole ``signoff run signoff/lna.toml`` on the
extracted layout at every corner (the specification's six and two of the project's own), and
print their figures; as stretch rows they gate nothing.
A stretch row that is missed stands on signoff/pending under a key of the project's own.

IIP3
----

benches/iip3.sp drives the block from the ac bench's source, coupling capacitor, bias tee and
0.2 pF load, with two tones at 245 and 255 MHz, each at -40 dBm of available power from the 50
ohm source (6.32 mV peak behind RS, set from ``pin_dbm`` in the deck). The transient starts from
the operating point, lets the tones settle for 20 ns, then records 200 ns on a uniform 50 ps step
(``linearize``) into an ASCII raw file.

The four frequencies that matter, 235, 245, 255 and 265 MHz, are 47, 49, 51 and 53 times 5 MHz.
They fall on FFT bins only over whole periods of 200 ns, which is two periods of the 10 MHz beat;
one beat period of 100 ns would put 245 MHz half-way between bins. benches/iip3.py, the bench's
post script, takes the FFT with numpy of v(src), v(in) and v(out) over the last whole 200 ns
periods of the record and reads:

- the available power of one tone, from v(src): P = a^2/(8 RS);
- the fundamentals at 245 and 255 MHz and the third-order products at 235 and 265 MHz, from
  v(out);
- IIP3 = Pin + (P1 - P3)/2 on each side, the lower one printed as iip3_dbm, with that side's
  p1_dbm and p3_dbm (the output's tones as the power each would give into 50 ohm) and pin_dbm.

The script fails, with a message, on a record that is not uniform, a step that does not divide
200 ns, a record shorter than 200 ns, a tone missing (more than 1 dB below the other) from
v(src), v(in) or v(out), and a third-order product within 20 dB of the spectrum's floor (the
median bin from 1 GHz up), since IIP3 is then undecided.

tests/test_iip3_bench.py runs the deck and the script through ngspice on a memoryless cubic,
y = a1 x - a3 x^3 of the pin voltage behind a matched 50 ohm input (tests/cases/cubic_lna.sp).
With a1 = 4 and a3 = 533.3 the intercept lies at a pin amplitude of sqrt(4 a1/(3 a3)) = 0.1 V,
a source peak of 0.2 V and 0.1 mW available, -10 dBm by hand; the bench reads it within 0.5 dB.
At -34 dBm in place of -40 dBm the third-order products rise by 18 dB within 1 dB. Waves made in
the test check the side that is picked (products 6 dB apart, in both orders), the last whole
periods, and each failure above.

Settling and step
^^^^^^^^^^^^^^^^^

The architecture's first estimate ran 60 ns of settling and then the record on a 20 ps step.
We ran the deck at tt on the block extracted by ``signoff sim signoff/lna.toml iip3 --corner tt``
(the views of 377f3a8, the block of record), changing only the ``tran`` line and, in two runs,
ngspice's reltol. Times are wall times of one ngspice run on a shared machine.

===========  ========  ======  ======  ================  ===========
Settling     Record    Step    reltol  iip3_dbm          Time
===========  ========  ======  ======  ================  ===========
400 ns       400 ns    10 ps   1e-4    -7.66             1146 s
60 ns        200 ns    20 ps   1e-3    -7.67             about 140 s
60 ns        200 ns    20 ps   1e-4    -7.67             188 s
20 ns        200 ns    20 ps   1e-3    -7.70             175 s
20 ns        200 ns    50 ps   1e-3    -7.65             74 s
10 ns        200 ns    50 ps   1e-3    -7.68             49 s
2 ns         200 ns    50 ps   1e-3    -7.70             49 s
===========  ========  ======  ======  ================  ===========

Every form lies within 0.05 dB of the long run, well inside the 0.2 dB that the CI form may
differ from it; the form kept (20 ns, 50 ps) reads 0.01 dB above it. In the 60 ns, 20 ps run
the output's third-order products lie about 47 dB above the median of its spectrum below 2 GHz.
We keep 20 ns of settling and the 50 ps step: a run costs about a minute a corner.

Results
^^^^^^^

From the whole ``signoff run signoff/lna.toml`` on the working tree of 1a8f4df with the start-up
bench's Gear integration (6b0dd31), SIGNOFF OPEN; its views are those of 377f3a8, the block of
record. The last two corners are crossings of the specification's range that
signoff/lna.toml keeps as corners of the project's own (doc/crossings.rst):

==============  ========  =======  ========
Corner          iip3_dbm  p1_dbm   p3_dbm
==============  ========  =======  ========
tt              -7.64     -22.88   -87.61
ss_hot          -7.04     -22.97   -88.90
ff_hot          -7.51     -23.07   -88.05
ss_cold         -7.72     -22.58   -87.15
sf              -7.90     -22.65   -86.85
fs              -7.39     -23.06   -88.28
ss_0c_bcs_126   -7.03     -22.64   -88.59
ff_70c_wcs_114  -8.10     -23.21   -87.02
==============  ========  =======  ========

The row is met at every corner, by 6.9 dB at ff_70c_wcs_114, the worst, and by 7.1 dB at sf
among the six corners of the specification.

The noise figure gained from M5
-------------------------------

benches/nc.py is a command bench. It finds M5 in the netlist that signoff hands over by its nets
(the pmos between vdd and out, in either order, with its gate on g5), and fails when there is
none or when such devices sit on two gate nets. It runs benches/noise.sp once as it is, with an
operating point that prints each finger's current and gate capacitance, and once on a copy in
which each finger, on its own pieces of vdd, out and g5, is replaced by:

- a DC current source from vdd to out of the finger's operating-point current, which is
  noiseless in ngspice, and
- a capacitor of the finger's gate capacitance from its g5 piece to its vdd piece,

so that the operating point and the input's loading stay as they are (the review's finding 5:
grounding g5 alone left M5's channel noise in and let C2 load the input). The finger itself
stays in the netlist with all four terminals on its vdd piece, where it carries nothing, because
ngspice draws mismatch instance by instance and deleting it would give every later device
another sample. The bench fails when v(out), v(y) or v(in) moves by more than 1 mV; on the
extracted block they move by about 0.1 uV.

The kit's PSP model gives the intrinsic gate capacitance as cgg and the two overlaps apart
(cgsol, cgdol). Their sum, 6.030 fF on one finger, agrees with an ac measurement of the gate
(6.032 fF) within 0.05 %, where cgg alone gives 2.21 fF; a test holds the sum to the ac figure
within 1 %. The bench prints nf_gain_db, the worst NF from 100 to 600 MHz without M5 less the
same with it, and nf_gain_300_db at 300 MHz, the point that the architecture's definition names.

tests/test_nc_bench.py checks the rewrite on small netlists (M5 found by nets in both orders of
the lines and with drain and source swapped, each finger on its own pieces), the failures, and
the figure on the schematic against a second simulation, in which M5's line is deleted by hand
from a copy of the netlist and a current source from a separate operating point holds the bias:
both give 0.180 dB at tt (7.536 dB against 7.716 dB).

Results
^^^^^^^

From the same whole sign-off run:

==============  ==========  ==============  ==========  =============
Corner          nf_gain_db  nf_gain_300_db  NF with M5  NF without M5
==============  ==========  ==============  ==========  =============
tt              0.209       0.148           7.589 dB    7.798 dB
ss_hot          0.262       0.193           8.455 dB    8.717 dB
ff_hot          0.296       0.241           8.203 dB    8.499 dB
ss_cold         0.151       0.084           7.219 dB    7.369 dB
sf              0.188       0.125           7.589 dB    7.778 dB
fs              0.227       0.168           7.580 dB    7.807 dB
ss_0c_bcs_126   0.086       0.037           7.049 dB    7.135 dB
ff_70c_wcs_114  0.371       0.309           8.541 dB    8.912 dB
==============  ==========  ==============  ==========  =============

The stretch row is missed at every corner, by 0.91 dB at ss_0c_bcs_126 and by 0.85 dB at
ss_cold among the six corners of the specification. M5 carries part of the auxiliary path's
transconductance: the sizer holds (gm3 + gm5)/gm4 at 1 + RF/RS, 6.61 against 6.56 at tt
(design/lna/sheet.md). Taking M5 out leaves gm3 alone, so the main path's noise is cancelled
only in part; it also takes M5's own channel noise and its share of the output's noise current
away. The two nearly offset, and what is left is 0.09 to 0.37 dB. The review worked the same
comparison on the plan's netlist and found about 0.33 dB, so the 1.0 dB asked for looks out of
reach of this topology at this division of current. No sizing was tried for this row; it stays
on signoff/pending as a stretch miss.
