Attempts on the binding rows
============================

Each attempt below changed the design, was signed off whole on the extracted layout
(``signoff run signoff/lna.toml``, parasitics "rc", six corners) and is recorded with the worst
figure of every binding row and project row and its corner. A row that still misses keeps its
value in signoff/pending.

Attempt 1: the sizer's first sizing
-----------------------------------

``lomnas size specs/lna.toml`` with the supply-referenced bias, MB four of M2's fingers and the
search holding every binding row (doc/sizer.rst). Measured by the whole sign-off run at commit
9c70fe8.

Attempt 2: the bias reference chosen by the sizer
-------------------------------------------------

The sizer sized the block with each of the three kinds of reference and kept the
threshold-referenced one (doc/reference.rst): MB from 8 of M2's 2 uA unit fingers, MB2, MR1,
MR2 and RREF from rx, a start-up, RB1 long enough for the start-up's overshoot, and the
supply current held under mismatch. Each kind was searched from one seed.

Measured by the whole sign-off run on the views committed as 79fde39 (the mix kind),
``signoff run signoff/lna.toml``. The first column is attempt 1 (9c70fe8), the second attempt 2.

=========================  ==================  =====================  =====================
Row                        Limit               Attempt 1, worst       Attempt 2, worst
=========================  ==================  =====================  =====================
supply_current             at most 700 uA      672.0 uA, ff_hot       629.1 uA, ff_hot
noise_figure               at most 4.0 dB      8.78 dB, ss_hot        9.01 dB, ss_hot
input_match                at most -10 dB      -7.34 dB, ss_hot       -6.32 dB, ss_hot
gain                       at least 16 dB      14.85 dB, ss_hot       14.37 dB, ss_hot
bandwidth                  at least 700 MHz    462.8 MHz, ss_hot      434.3 MHz, ss_hot
area                       at most 20000 um2   17,697 um2             18,581 um2
follower_share             at least 0.3        0.367, sf              0.384, sf
saturation_margin          at least 50 mV      114.8 mV, ff_hot       115.7 mV, ff_hot
follower_share_mismatch    at least 0.3        0.352, tt              0.351, tt
supply_current_mismatch    at most 700 uA      not built              668.3 uA, ff_hot
reference_start            at most 20 us       not built              1.65 us, ff_hot
startup_off                at most 0.01        not built              4.3e-11, ff_hot
reference_overshoot        at most 10 %        not built              3.04 %, ff_hot
noise_figure_mc (stretch)  at most 4.5 dB      7.86 dB, tt            8.18 dB, tt
bandwidth_mismatch         at least 700 MHz    451.1 MHz, ss_hot      422.8 MHz, ss_hot
(stretch)
gain_mismatch (stretch)    at least 16 dB      14.50 dB, ss_hot       13.85 dB, ss_hot
=========================  ==================  =====================  =====================

The supply current at each corner on the extracted layout, attempt 2 (dc bench): 529.5 uA at tt,
453.8 at ss_hot, 629.1 at ff_hot, 451.1 at ss_cold, 547.9 at sf and 512.2 at fs. Under mismatch
(30 samples): 523.6 uA mean and 14.8 uA sigma at tt (568.1 uA mean plus three sigma), 623.0 uA
and 15.1 uA at ff_hot (668.3 uA).

What attempt 2 shows
--------------------

The reference does what it was chosen for. The block's current spans 451 to 629 uA over the
corners (672 uA at ff_hot in attempt 1), and the current under mismatch, which no row held
before, is within the budget with 32 uA to spare. The start-up rows are met at every corner with
wide margins.

The four rows that missed in attempt 1 miss by more in attempt 2, by 0.23 to 1.0 dB and 29 MHz.
Three causes, each visible in the sizer's own figures:

* The current under mismatch now binds. The sizer holds the supply current plus three sigma
  (15 uA) at the corner that draws most, so the block is sized for about 45 uA less at ff_hot
  than attempt 1 was, and gm at ss_hot falls with it. The sizer's prediction of the supply
  kind alone moved from -16 % (attempt 1) to -25.7 % of margin on the worst of S11, gain and
  bandwidth with the same model.
* Each kind was searched from one seed instead of the best of three, to keep CI within its
  time; the search's own spread between seeds was 8 points of margin in attempt 1.
* The wiring is still outside the model: the extracted block is 1.3 dB worse in S11, 0.9 dB in
  gain and 100 MHz in bandwidth than the sizer's prediction at ss_hot (-7.62 dB, 15.26 dB,
  534 MHz), as in attempt 1 (lomnas:wiring_model on signoff/pending).

The noise row rose from 8.78 to 9.01 dB at ss_hot for the same reasons; the frontier
(doc/frontier.rst) puts 4.0 dB near 1030 uA for any sizing of this topology. The third attempt
(layout-aware sizing and a compact layout) is the next step of the plan.
