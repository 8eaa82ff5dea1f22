The stretch benches: IIP3 and the noise figure gained from M5
==============================================================

The LNA matches the 50 ohm source with the inverter M1/M2 and its feedback resistor RF, and
cancels the inverter's noise at the output, where the auxiliary pair M3/M5, driven from the
input, meets node Y through the follower M4. The specification has two stretch rows on this
design that need benches of their own: iip3 (at least -15 dBm from a two-tone transient) and
nf_gain_from_m5 (at least 1.0 dB of noise figure gained against the same circuit without M5).
Both run in every whole ``signoff run signoff/lna.toml`` on the extracted layout at every corner
(the specification's six and two of the project's own), and print their figures; as stretch rows
they gate nothing. A stretch row that is missed stands on signoff/pending under a key of the
project's own.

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
post script, takes the FFT with numpy of v(src), v(in) and v(out) under a periodic Hann window
over the last whole 200 ns periods of the record and reads:

- the available power of one tone, from v(src): P = a^2/(8 RS);
- the fundamentals at 245 and 255 MHz and the third-order products at 235 and 265 MHz, from
  v(out);
- IIP3 = Pin + (P1 - P3)/2 on each side, printed as iip3_lower_dbm and iip3_upper_dbm, and the
  lower one as iip3_dbm, with pin_dbm and that side's p1_dbm and p3_dbm.

p1_dbm and p3_dbm are the output's voltages at the 0.2 pF load, given as the power that each
would give into 50 ohm. They are not output power, since the block drives no 50 ohm load.

The tones rectify and shift the bias, which has not settled when the record starts. In the tt
record of the run below (build/iip3_rerun/spec/iip3/tt/iip3.raw) v(out) ends 58 uV below where it
starts, while v(src) comes back within 1 uV. This drift is not periodic over the record, and a
rectangular window leaks it into the odd 5 MHz bins where the products sit. We read that record
with numpy in several ways. The rectangular window
read the lower and upper sides as -7.642 and -7.504 dBm, and the periodic Hann window reads them
as in the table below. Taking out a drift and keeping the rectangular window did not settle the
sides: a straight line through the record's ends read -7.511 and -7.611 dBm, and least-squares
polynomials of degree one to three, fitted together with the four lines or with every periodic
line up to 300 MHz, 600 MHz or 2 GHz, left the sides 0.05 to 6.3 dB apart as the form of the fit
changed. np.hanning's symmetric window moved p3_dbm by 1.0 dB. We keep the periodic Hann window,
which reads an on-bin line at its full amplitude and puts it 6 dB down into the next bin on
either side and into no other bin.

The floor is the largest bin within 50 MHz of the products (185 to 315 MHz), leaving out every
tone and product bin and the two bins on either side of each (bins 45 to 55 of the 200 ns
record). The products' own neighbours hold half of each product under the window, and bins 45 and
55 hold the fifth-order products.

The script fails, with a message, on a record that is not uniform, a step that does not divide
200 ns, a record shorter than 200 ns, a tone missing (more than 1 dB below the other) from
v(src), v(in) or v(out), a point that is not a finite number, and a third-order product within
20 dB of the floor, since IIP3 is then undecided. It prints floor_margin_db, the lesser product's
height above the floor.

tests/test_iip3_bench.py runs the deck and the script through ngspice on a memoryless cubic,
y = a1 x - a3 x^3 of the pin voltage behind a matched 50 ohm input (tests/cases/cubic_lna.sp).
With a1 = 4 and a3 = 533.3 the intercept lies at a pin amplitude of sqrt(4 a1/(3 a3)) = 0.1 V,
a source peak of 0.2 V and 0.1 mW available, -10 dBm by hand; the bench reads it within 0.5 dB.
At -34 dBm in place of -40 dBm the third-order products rise by 18 dB within 1 dB. Waves made in
the test check the side that is picked (products 6 dB apart, in both orders), the last whole
periods, and each failure above. On the cubic's output with a ramp of 100 uV over the record, or
a step of 200 uV decaying with 200 ns, both sides read the clean cubic's IIP3 within 0.1 dB,
where the rectangular window read it 0.23 dB low and 0.27 dB high. A line on the nearest bins
that the floor reads, on either side, fails 19 dB below the products and passes 21 dB below, and
a jump of 300 uV half-way through the record fails.

Settling and step
^^^^^^^^^^^^^^^^^

A first form of the deck ran 60 ns of settling and then the record on a 20 ps step. We ran the
deck at tt on the block extracted by ``signoff sim signoff/lna.toml iip3 --corner tt``
(the views of 377f3a8, the block of record), changing only the ``tran`` line and, in two runs,
ngspice's reltol, and read each record with the script's rectangular window of that time. Times
are wall times of one ngspice run on a shared machine.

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

From ``signoff sim signoff/lna.toml iip3 --corner
tt,ss_hot,ff_hot,ss_cold,sf,fs,ss_0c_bcs_126,ff_70c_wcs_114 --samples 0 --out build/iip3_rerun
-j 3`` on 61f52b7 with the working tree's changes to benches/iip3.py (the periodic Hann window and
the floor near the products), on the views that ``make views`` built from that working tree. The
last two corners are crossings of the specification's range that signoff/lna.toml keeps as
corners of the project's own (doc/crossings.rst). p1_dbm and p3_dbm are those of the side that
sets iip3_dbm, as voltages at the load given as dBm into 50 ohm:

==============  ========  ==============  ==============  =======  =======  ===============
Corner          iip3_dbm  iip3_lower_dbm  iip3_upper_dbm  p1_dbm   p3_dbm   floor_margin_db
==============  ========  ==============  ==============  =======  =======  ===============
tt              -7.65     -7.64           -7.65           -22.94   -87.66   50.8
ss_hot          -7.06     -7.06           -7.05           -22.97   -88.87   43.9
ff_hot          -7.51     -7.51           -7.49           -23.07   -88.05   50.2
ss_cold         -7.74     -7.74           -7.73           -22.58   -87.12   49.3
sf              -7.91     -7.91           -7.89           -22.65   -86.83   53.2
fs              -7.40     -7.39           -7.40           -23.12   -88.34   58.7
ss_0c_bcs_126   -7.00     -7.00           -6.98           -22.64   -88.65   56.4
ff_70c_wcs_114  -8.11     -8.11           -8.11           -23.21   -86.99   56.0
==============  ========  ==============  ==============  =======  =======  ===============

The row is met at every corner, by 6.89 dB at ff_70c_wcs_114, the worst, and by 7.09 dB at sf
among the six corners of the specification. The two sides agree within 0.024 dB at every corner.
Read with the rectangular window, the same records put the sides up to 0.29 dB apart (at
ss_0c_bcs_126), and iip3_dbm moved by 0.03 dB at most. The whole ``signoff run
signoff/lna.toml`` on the working tree of 1a8f4df (with 6b0dd31), which still had the
rectangular window, read -8.10 dBm at ff_70c_wcs_114.

The noise figure gained from M5
-------------------------------

benches/nc.py is a command bench. It finds M5 in the netlist that signoff hands over by its nets
(the pmos between vdd and out, in either order, with its gate on g5), and fails when there is
none or when such devices sit on two gate nets. It runs benches/noise.sp once as it is, with an
operating point that prints each finger's current and gate capacitance, and once on a copy in
which each finger, on its own pieces of vdd, out and g5, is replaced by:

- a DC current source from vdd to out of the finger's operating-point current, which is
  noiseless in ngspice, and
- the finger's gate capacitance, the gate-drain overlap from its g5 piece to its out piece and
  the rest from its g5 piece to its vdd piece,

so that the operating point and the input's loading stay as they are while M5's channel noise
goes. Grounding g5 alone would leave that noise in and let C2 load the input. The finger itself
stays in the netlist with all four terminals on its vdd piece, where it carries nothing, because
ngspice draws mismatch instance by instance and deleting it would give every later device
another sample. The bench fails when v(out), v(y) or v(in) moves by more than 1 mV; on the
extracted block they move by about 0.1 uV.

The kit's PSP model gives the intrinsic gate capacitance as cgg and the two overlaps apart
(cgsol, cgdol). Their sum, 6.030 fF on one finger, agrees with an ac measurement of the gate
(6.032 fF) within 0.05 %, where cgg alone gives 2.21 fF; a test holds the sum to the ac figure
within 1 %. The bench puts cgdol from g5 to out and cgg with cgsol from g5 to vdd. An earlier form
put the whole sum from g5 to vdd. At tt the split lowers the NF without M5 by 0.010 dB and
nf_gain_db with it. We ran ``signoff sim signoff/lna.toml nc --corner tt`` on 61f52b7 with the
working tree's changes to benches/nc.py and ngspice once more on its
without-M5 deck with each cgdol moved back to vdd, giving 0.199 dB against 0.209 dB.

The bench prints nf_gain_db, the worst NF from 100 to 600 MHz without M5 less the same with it,
and nf_gain_300_db, the difference of the NFs at 300 MHz. nf_gain_db is thus the difference of
the two worst NFs, not the worst of the pointwise difference. In the tt run above both worst NFs
fall at 600 MHz, where the pointwise difference is largest; the least, 0.100 dB, lies at
100 MHz.

tests/test_nc_bench.py checks the rewrite on small netlists (M5 found by nets in both orders of
the lines and with drain and source swapped, each finger on its own pieces), the failures, and
the figure on the schematic against a second simulation, in which M5's line is deleted by hand
from a copy of the netlist and a current source from a separate operating point holds the bias:
both give 0.180 dB at tt (7.536 dB against 7.716 dB).

Results
^^^^^^^

From the whole ``signoff run signoff/lna.toml`` that ``.ci/run`` made on a clean clone of
560807b, SIGNOFF OPEN, on the views of 377f3a8, the block of record:

==============  ==========  ==============  ==========  =============
Corner          nf_gain_db  nf_gain_300_db  NF with M5  NF without M5
==============  ==========  ==============  ==========  =============
tt              0.199       0.145           7.589 dB    7.788 dB
ss_hot          0.248       0.189           8.456 dB    8.704 dB
ff_hot          0.287       0.238           8.203 dB    8.490 dB
ss_cold         0.139       0.081           7.219 dB    7.358 dB
sf              0.178       0.122           7.590 dB    7.768 dB
fs              0.216       0.165           7.581 dB    7.797 dB
ss_0c_bcs_126   0.079       0.035           7.049 dB    7.128 dB
ff_70c_wcs_114  0.357       0.305           8.541 dB    8.898 dB
==============  ==========  ==============  ==========  =============

The whole run of 1a8f4df's working tree (with 6b0dd31), whose bench put the whole gate
capacitance from g5 to vdd, read nf_gain_db 0.007 to 0.014 dB higher at every corner (0.086 dB
at ss_0c_bcs_126, 0.371 dB at ff_70c_wcs_114).

The stretch row is missed at every corner, by 0.92 dB at ss_0c_bcs_126 and by 0.86 dB at
ss_cold among the six corners of the specification. M5 carries part of the auxiliary path's
transconductance: the sizer holds (gm3 + gm5)/gm4 at 1 + RF/RS, 6.61 against 6.56 at tt
(design/lna/sheet.md). Taking M5 out leaves gm3 alone, so the main path's noise is cancelled
only in part; it also takes M5's own channel noise and its share of the output's noise current
away. The two nearly offset, and what is left is 0.08 to 0.36 dB over the eight corners, so the
1.0 dB asked for looks out of reach of this topology at this division of current. No sizing was
tried for this row; it stays on signoff/pending as a stretch miss.
