"""The sizer's small-signal model against hand calculations on an ideal operating point."""

import math

import numpy as np
import pytest

from lomnas import model
from lomnas.model import Design, DeviceOp, OperatingPoint, Point, Size

TT = Point("tt", "tt", "tt", 27.0, 1.2)
GM = {"M1": 8e-3, "M2": 6e-3, "MB": 0.2e-3, "M3": 5e-3, "M3R": 0.3e-3, "M5": 4e-3,
      "M5R": 0.3e-3, "M4": 0.9e-3}
GAMMA = {"M1": 0.7, "M2": 1.2, "MB": 1.2, "M3": 0.75, "M3R": 0.75, "M5": 1.25, "M5R": 1.25,
         "M4": 0.85}
RF = 600.0
RS = 50.0


def ideal(rb3=1e12, c3=1e-3, gds=1e-12):
    """Devices without capacitance or output conductance, coupling capacitors that pass
    everything and bias feeds that add no noise."""
    op = OperatingPoint(TT, {})
    for name, gm in GM.items():
        op.devices[name] = DeviceOp(0.5, 0.5, 0.0, gm / 15, gm, gds, 0.0, 0.0, 0.0, 0.0, 0.1,
                                    GAMMA[name])
    op.resistors = {"RF": RF, "RB1": 1e12, "RB2": 1e12, "RB3": rb3, "RREF": 1e4}
    op.capacitors = {"C1": 1e-3, "C2": 1e-3, "C3": c3, "CB": 0.0}
    sizes = {name: Size("sg13_lv_nmos", 1.0, 0.13, 2) for name in GM}
    return op, Design(sizes, {}, {}, RS, 0.2e-12)


def test_terms_reduce_to_the_paper_equations():
    op, design = ideal()
    response = model.respond(op, design, [100e6])
    expected = model.paper_terms(GM, RF, RS, GAMMA, TT.temp)
    for term in ("f1", "f2", "f_rf"):
        assert response.terms[term][0] == pytest.approx(expected[term], rel=0.01), term


def test_reference_terms_by_hand():
    # G_core = gm4 (1 - gm12 RF) - (gm3 + gm5); at Zin = 1/gm12 the source sees
    # G_core/(1 + gm12 RS)
    gm12 = 14e-3
    g_core = abs(0.9e-3 * (1 - gm12 * RF) - 9e-3)
    g = g_core / (1 + gm12 * RS)
    scale = 300.15 / 290
    f2 = scale * (0.75 * 5e-3 + 0.85 * 0.9e-3 + 1.25 * 4e-3) / (RS * g * g)
    f_rf = scale * RF * 0.9e-3 ** 2 / (RS * g * g)
    expected = model.paper_terms(GM, RF, RS, GAMMA, 27.0)
    assert expected["f2"] == pytest.approx(f2, rel=1e-9)
    assert expected["f_rf"] == pytest.approx(f_rf, rel=1e-9)


def test_cancelled_main_stage_adds_no_noise():
    # at (gm3 + gm5)/gm4 = 1 + RF/RS the bracket of equation (5) vanishes
    gm = dict(GM, M4=(GM["M3"] + GM["M5"]) / (1 + RF / RS))
    expected = model.paper_terms(gm, RF, RS, GAMMA, 27.0)
    assert expected["f1"] == pytest.approx(0.0, abs=1e-12)
    assert expected["f2"] > 0.1


def test_gate_feed_term_against_hand_case():
    # RB3 = 1 MOhm behind C3 = 0.2 pF: Re(Zgate) = 1/(w^2 C^2 RB) = 63.3 ohm at 100 MHz
    op, design = ideal(rb3=1e6, c3=0.2e-12)
    frequency = 100e6
    w = 2 * math.pi * frequency
    real_part = 1 / (w * w * 0.2e-12 ** 2 * 1e6)
    gm12 = GM["M1"] + GM["M2"]
    g = abs(GM["M4"] * (1 - gm12 * RF) - (GM["M3"] + GM["M5"])) / (1 + gm12 * RS)
    hand = (300.15 / 290) * GM["M4"] ** 2 * real_part / (RS * g * g)
    response = model.respond(op, design, [frequency])
    assert response.terms["f_rb3"][0] == pytest.approx(hand, rel=0.05)


def test_gate_feed_term_falls_with_the_feed_resistor():
    # both orders: the larger RB3 gives the smaller term
    small = model.respond(*ideal(rb3=2e5, c3=0.2e-12), [100e6]).terms["f_rb3"][0]
    large = model.respond(*ideal(rb3=2e6, c3=0.2e-12), [100e6]).terms["f_rb3"][0]
    assert large < small
    assert small / large == pytest.approx(10, rel=0.05)


def test_input_resistance_follows_equation_two():
    # Rin = (RF + ro)/(1 + gm12 ro) with ro = 1/(gds1 + gds2)
    op, design = ideal(gds=0.25e-3)
    response = model.respond(op, design, [100e6, 600e6])
    assert np.all(np.isfinite(response.s11))
    zin = response.zin[0]
    ro = 1 / 0.5e-3
    assert zin.real == pytest.approx((RF + ro) / (1 + (GM["M1"] + GM["M2"]) * ro), rel=0.01)
