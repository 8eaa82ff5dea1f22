Planted faults
==============

We plant a fault by patching a copy of the project, never by a switch in the product. Each
patch lies in tests/faults/ and says in its first lines that it is a deliberate test bug.
signoff/lna.toml lists every fault as a [[fault]] entry. ``signoff run`` applies the patch to a
copy, builds what the patch touches and checks that an item which passes on the clean block
fails there. A fault that hits a row which the clean block already misses cannot turn a passing
item into a failing one. Such a fault waits on signoff/pending, with the figure measured under
it beside the clean block's, until its row is met.

Faults and what catches them
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 16 22 20 21 21

   * - Fault
     - Patch
     - Caught by
     - Under the fault
     - Clean block
   * - swap_gm3_gm4
     - swap_gm3_gm4.patch: the sizer's cancellation step with gm3 and gm4 swapped
     - ``make size check REFERENCE=threshold`` ends with the cancellation message
     - every search, of each kind and seed, ends with "cannot be met"
     - sized, and ``lomnas check`` met
   * - m4_half_width
     - m4_half_width.patch: lomnas/views.py writes M4 at half its finger width, finger count
       kept
     - spec:cancellation (cancel bench, within 10 % at tt)
     - cancel_error_pct +55.3 % at tt
     - +5.1 % at tt
   * - m4_half_width_check
     - the same
     - ``make check`` says the cancellation condition is missed at tt
     - (gm3 + gm5)/gm4 = 9.92 against 6.56 (+51.2 %)
     - 6.71 against 6.56 (+2.3 %)
   * - m4_half_width_noise
     - the same
     - waits for the noise guarantee row (lomnas:fault_m4_half_width_noise)
     - NF 8.95 dB at ss_hot, 8.86 dB at ff_70c_wcs_114
     - 8.46 dB and 8.54 dB
   * - rf_open_lvs
     - rf_open.patch: the layout script leaves RF's end at Y unconnected
     - lvs
     - 14 nets in the layout against 13, RF's top end on a net of its own
     - passes
   * - rf_open_bias
     - the same
     - spec:saturation_margin (at least 50 mV)
     - -116 to -146 mV at all eight corners, M2 at VSD near zero
     - 141.7 mV at worst (ff_70c_wcs_114)
   * - rf_open_gain
     - the same
     - waits for the gain guarantee row (lomnas:fault_rf_open_gain)
     - gain -13.7 dB at tt, -13.4 dB at ff_70c_wcs_114
     - 14.7 dB and 13.6 dB
   * - no_guard_ring
     - no_guard_ring.patch: the layout script draws no p+ ring round the NMOS row
     - ``make layout`` stops with "guard ring missing: nmos"
     - no GDS
     - the layout is written

Operation
---------

The swap fault changes the sizer, so its command sizes the block afresh. A search in which no
candidate can be solved names every cause. Its seeds run side by side and the first to end is
reported, so every seed's message must name the cancellation condition. tests/test_size.py
runs each search of each kind under the swap and holds it to that.

M4 has two fingers, one in each mirrored half, so halving their count cannot be drawn. The fault
halves the finger width instead, in the tool that writes the views, so the patch applies to any
sizing. Its build runs ``lomnas views design/lna/sizing.toml``, which writes every view again
from the committed sizing with no search, and then ``make views``. The schematic, the layout and
the sizing then agree with each other, so LVS passes and only the cancellation misses. Halving
W4 moves the noise figure by about 0.3 to 0.5 dB, because the mirrors and not W4 set I4.

The cancel bench (benches/cancel.py) reads gm of every finger of M3, M4 and M5 from the
operating point of the extracted block, finding them by their nets. It reads RF from RF's own
rppd segments between in and y, simulated alone at the corner's resistor section and
temperature, and prints cancel_error_pct = 100 ((gm3 + gm5)/(gm4 (1 + RF/RS)) - 1). Wiring
between the segments is not counted. A nodal solve of the extracted network, outside the bench,
put 316.6 ohm between in and y against the strip's 269.1 ohm. With an open RF there is no path
from in to y, and the bench fails without voiding the dc figures.

With RF open, X falls to a few mV through the bench's 10 MOhm bias tee and Y rises to VDD. The
block then draws 12 to 19 uA. The dc bench holds M1 to M5, M3R and M5R to the saturation margin
whatever their current, and M2 at VSD near zero fails it at every corner. The net r is labelled
in the layout, as y, g2, g4 and g5 are, so the bench still finds M3R and M5R when LVS fails.
Under this fault the ac deck's f3db measure finds no crossing, so signoff reports no ac figure.
The gain above was read from the gain_db line that ngspice printed before that measure.

Results
-------

The figures under the m4 faults are from ``signoff sim signoff/lna.toml cancel noise --corner
tt,ss_hot,ff_70c_wcs_114,ff_hot --samples 0`` and ``make check`` on a clone of f121ee0 with
m4_half_width.patch applied, after ``lomnas views design/lna/sizing.toml`` and ``make views``.
The saturation margin under the open RF is from ``signoff sim signoff/lna.toml dc cancel`` at
the eight corners on a clone of f121ee0 with rf_open.patch and the label on r. The gain under
the open RF is from ``signoff sim signoff/lna.toml dc ac`` at tt, ss_hot, ff_hot and
ff_70c_wcs_114 on a patched clone of 1b06738, whose layout and ac deck are the same. The clean
block's figures are from the clean spec check that ``signoff run signoff/lna.toml --only
faults`` ran on f121ee0 at the eight corners. In that run every entry but rf_open_bias passed.
rf_open_bias failed there because the net r had no label yet, so the dc bench found no M3R and
M5R under the fault, which is a crash and not a catch. The label on r came in the next commit.

In the whole ``signoff run signoff/lna.toml`` that ``.ci/run`` made on a clean clone of f86f97e,
with two cores, all six entries passed in 282 s. m4_half_width read +55.28 % at tt, and
rf_open_bias -146.4 mV at ff_hot (-116.4 to -146.4 mV over the eight corners), the figures above.
The cancellation row read +5.08 % at tt on the clean block in the same run.
