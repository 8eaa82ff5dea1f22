Hand sizing of the LNA, v0
==========================

This is the first LNA of the project, sized by hand to a current budget and then trimmed in
simulation. Its views have since been replaced by the sizer's (doc/sizer.rst), and this page
keeps the hand-sized block and its results as the baseline. The circuit is the inductorless
noise-cancelling LNA: the M1/M2 inverter with RF in rppd, the auxiliary pair M3/M5, the
follower M4 fed from VDD through RB3, the resistor-referenced bias MB/RREF with CB on the
reference node, and M5 biased from the replica pair M3R/M5R.

Note that the input node X of the circuit is the input pin itself, so the schematic and the
layout call it ``in``.

Budget
------

The current row (at most 700 uA at ff_hot with rppd bcs) binds first. Every branch follows
Iref = (VDD - VSG,B)/RREF, which rises by about 25 % from tt to ff_hot, so the typical total is
held near 550 uA.

=================  =========  ==============================================
Branch             tt (uA)    Set by
=================  =========  ==============================================
Reference MB       8.8        RREF = 168 um of rppd (about 86 kOhm)
Inverter M1/M2     415        W2/WB = 40
Auxiliary M3       118        W3/W1 = 0.2, gate at X
Replica M3R/M5R    10.4       W3/W3R = 10
Total              553        ff_hot: see the results below
=================  =========  ==============================================

The numbers in this table and below are from the operating point of the schematic at tt,
from the decks hand_sizing_op.sp and hand_sizing_coupling.sp in doc/ (run there after
``make netlist``, with PDK=ihp-sg13g2 and the kit's .spiceinit, which finds the model files),
and from signoff's spec check.

Input match
-----------

The input resistance follows equation (2) of the paper, Rin = (RF + ro)/(1 + gm12 ro), and
not 1/gm12. At the operating point gm1 = 8.7 mS, gm2 = 7.0 mS and ro1 || ro2 = 1/(0.53 mS +
0.15 mS) = 1.48 kOhm, with M1's VDS only 0.33 V (X equals Y at DC). With RF = 1 um of rppd at
w = 0.5 um (about 650 ohm),

    Rin = (650 + 1480)/(1 + 15.7 mS x 1.48 kOhm) = 88 ohm,

so S11 is about -10.6 dB at tt, before the coupling loss of C1 lowers gm2 a little. Rin needs gm12 of
about 16 mS at the worst corner, which is 450 uA or more in the inverter alone; at ss_hot gm12
falls by about 20 % and RF rises by 10 %, so S11 misses there.

Gain and bandwidth
------------------

With Av = vY/vX = -(gm12 RF - 1) ro/(ro + RF) the gain from the input pin is about::

    (gm4 |Av| + gm3 + gm5) / Gout,   Gout = gm4 + gmb4 + gds3 + gds4 + gds5.

The follower loses about a quarter to its body effect (M4's body is the substrate). The 700 MHz
pole into Cout of about 0.3 pF needs Gout of 1.4 mS or more at ss_hot, so M4 carries 103 uA at
tt in 36 um at L = 0.13 um (gm4 = 1.9 mS). That leaves M5 only 16 uA: the replica sets
I5/I3 = (W5/W5R)/(W3/W3R) = 1.5/10, and M3R's narrower fingers bring it to 0.13. The
follower share I4/I3 is therefore 0.87.

Gate feeds
----------

RB2 and RB3 are sized for noise. C2 and C3 are two 30 um x 30 um MIM units each (2.7 pF),
and the real part of the gate node's impedance, 1/(w^2 C^2 RB), must stay under 5 ohm at
100 MHz:

    RB > 1/(5 ohm x (2 pi 100 MHz x 2.7 pF)^2) = 69 kOhm.

RB2 and RB3 are 200 um of rppd at w = 0.5 um (about 102 kOhm, 3.4 ohm). RB1 feeds M2, whose
noise is cancelled, and is 20 um (10 kOhm). C1 is sized against M2's gate capacitance with its
Miller term (Cgd2 is multiplied by about 1 + ``|Av|``, 7): four units (5.4 pF) leave g2 at 86 % of
vX at 100 MHz, and two units leave g5 at 96 % (hand_sizing_coupling.sp).
30 um is the largest MIM that Magic's generator draws, so every capacitor is built of such
units.

The conflict
------------

The rows pull against each other at 560 uA: S11 wants the current in the inverter, gain wants
a larger RF (which raises Rin by RF/(1 + gm12 ro)) or more gm3 + gm5, and the bandwidth wants
gm4. An exploratory Nelder-Mead search over the widths, lengths, RF, C1 and the current split
of this circuit (all six corners simulated at each step, about 300 steps from each of three
starting points; the script was a throwaway and is not kept, because the sizer replaces it)
found no point that met the current, S11, gain and bandwidth together. The chosen point meets the current, the bandwidth, the follower share and
the saturation margin, and misses S11 and gain at the slow corners. The noise figure misses
widely, as expected, because cancellation asks (gm3 + gm5)/gm4 = 1 + RF/RS, about 14, and this
point has 1.4.

Results
-------

The extracted column is from ``signoff run signoff/lna.toml``, the whole sign-off on the
extracted layout. The schematic column is from ``signoff sim signoff/lna.toml BENCH --corner
CORNER --schematic`` for the dc, ac and noise benches at all six corners. The worst corner is
given.

==================  ============  ===================  ===================
Row                 Limit         Schematic            Extracted layout
==================  ============  ===================  ===================
supply_current      <= 700 uA     686.7 uA, ff_hot     677.3 uA, ff_hot
noise_figure        <= 4.0 dB     6.69 dB, ss_hot      7.52 dB, ss_hot
input_match         <= -10 dB     -8.45 dB, ss_hot     -6.87 dB, ss_hot
gain                >= 16 dB      14.17 dB, ss_hot     13.62 dB, ss_hot
bandwidth           >= 700 MHz    782.1 MHz, ss_cold   522.1 MHz, ss_cold
area                <= 20000 um2                       15604 um2
follower_share      >= 0.3        0.862, ff_hot        0.862, ff_hot
saturation_margin   >= 50 mV      119.9 mV, ff_hot     119.2 mV, ff_hot
==================  ============  ===================  ===================

Under 30 fixed-seed mismatch samples at tt and ss_hot (mean less three sigma, extracted), I4/I3
is 0.842 at worst, the bandwidth 506 MHz and the gain 13.16 dB.

The layout costs most in bandwidth and S11; doc/layout.rst gives where the wiring capacitance
sits. The rows that miss stand on signoff/pending with these values.
