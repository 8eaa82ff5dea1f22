"""The bias reference in the sizer: the threshold loop's DC solution against ngspice, the mix's
split, RB1 for the start-up, M2's unit finger, the points a search holds and the kind it picks."""

from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from lomnas import kit, model, passives, simulate, size, views
from lomnas.model import ModelError
from lomnas.spec import Crossing, read_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "lna.toml"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
TABLES = ROOT / "build" / "tables"
CHOICE = size.Choice(300e-6, 16.0, 0.18, 14.0, 0.18, 300e-6, 0.3, 8.0, 0.13, 16.0, 0.3, 500.0,
                     4, 2, 2, 2, mb_fingers=4, gmid_r1=16.0, reference="threshold")
OP_DECK = """* the reference's operating point
Vdd vdd 0 {vdd}
Rtee in 0 10meg
Xdut in out vdd 0 lna
.control
set num_threads=1
op
let iref_ua = @n.xdut.xmr2.nsg13_lv_nmos[ids] * 1e6
echo "iref_ua = $&iref_ua"
let rx_v = v(xdut.rx)
echo "rx_v = $&rx_v"
.endc
.end
"""


@pytest.fixture(scope="module")
def corners():
    spec = read_spec(SPEC)
    points = [p for p in size.read_points(LIMITS, spec)
              if p.name in ("tt", "ss_hot", "ff_hot", "ss_cold", "sf", "fs")]
    return spec, points, size.load_library(points, TABLES,
                                           identity=kit.identity(kit.kit_root()))


@pytest.fixture(scope="module")
def threshold(corners, tmp_path_factory):
    spec, points, library = corners
    design, _ = size.size_design(CHOICE, spec, library, points[0])
    folder = tmp_path_factory.mktemp("threshold")
    root = kit.kit_root()
    (folder / "lna.sch").write_text(views.schematic(SimpleNamespace(design=design), "test"))
    cell = simulate.netlist(folder / "lna.sch", folder / "netlist", root)
    return design, cell, folder


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_hot", "ss_cold"])
def test_loop_current_against_ngspice(corners, threshold, corner):
    spec, points, library = corners
    design, cell, folder = threshold
    point = next(p for p in points if p.name == corner)
    op = model.solve(design, point, library)
    found = simulate.run_bench(folder / corner, OP_DECK,
                               simulate.corner_header(point, kit.kit_root()), cell,
                               kit.kit_root(), ("iref_ua", "rx_v"))
    assert op.reference_current * 1e6 == pytest.approx(found["iref_ua"], rel=0.05)
    assert op.nodes["rx"] == pytest.approx(found["rx_v"], abs=0.01)


def test_loop_state_is_the_running_one(corners):
    spec, points, library = corners
    design, intent = size.size_design(CHOICE, spec, library, points[0])
    op = model.solve(design, points[0], library)
    assert op.reference_current == pytest.approx(intent["iref"], rel=0.05)
    assert op.devices["MR1"].id > 1e-6


def test_a_loop_with_no_running_state_fails(corners):
    spec, points, library = corners
    design, _ = size.size_design(CHOICE, spec, library, points[0])
    # RREF far too long: rx reaches vb before MR1 can sink MB2's current
    broken = replace(design, resistors=dict(design.resistors, RREF=20000.0), loop_current=0.0)
    with pytest.raises(ModelError, match="no running state"):
        model.solve(broken, points[0], library)


def test_mix_cancels_the_threshold_terms(corners):
    spec, points, library = corners
    ratios = {}
    for kind in ("threshold", "mix"):
        design, _ = size.size_design(replace(CHOICE, reference=kind), spec, library, points[0])
        currents = []
        for name in size.SPLIT_CORNERS:
            point = next(p for p in points if p.name == name)
            # the passives held typical, so only the transistors' corner moves
            typical = replace(point, res="typ", cap="typ")
            key = ("typ", "typ", float(point.temp))
            if key not in library.passives:
                library.passives[key] = passives.measure("typ", "typ", point.temp)
            currents.append(model.solve(design, typical, library).devices["MB"].id)
        ratios[kind] = currents[0] / currents[1]
    assert abs(ratios["mix"] - 1) < 0.03
    assert abs(ratios["mix"] - 1) < abs(ratios["threshold"] - 1)


# RB1 against the start-up overshoot, by hand

def test_startup_feed_by_hand():
    # p = 7.5 pF x 1.2 V/us / (0.8 x 7.4 uA) = 1.520, tau = 0.6 us (4 p - 1) = 3.05 us
    assert size.startup_feed(7.5e-12, 7.4e-6) == pytest.approx(406.8e3, rel=0.002)


@pytest.mark.parametrize("iref, zero", [(45e-6 * 1.01, True), (45e-6 * 0.99, False)])
def test_startup_feed_vanishes_below_a_quarter(iref, zero):
    # 4 p = 1 at Iref = 7.5 pF x 1.2 V/us x 4 / 0.8 = 45 uA
    capacitance = 7.5e-12
    ratio = capacitance * size.STARTUP_SLEW / (0.8 * iref)
    value = size.startup_feed(capacitance, iref)
    assert (value == 0.0) is zero
    assert (ratio < 0.25) is zero


# M2's unit finger

@pytest.mark.parametrize("density, finger", [(1.25, 1.6), (2.1, 1.0), (1.9, 1.05), (0.49, 4.0),
                                             (0.51, 3.92)])
def test_unit_finger_carries_the_unit_current_within_the_finger_range(density, finger):
    assert size.unit_finger(density) == pytest.approx(finger, abs=0.006)


# the points a search holds and the kind it picks

def test_search_holds_the_crossings_at_their_lowest_supply(corners):
    spec, points, _ = corners
    crossings = (Crossing("b", "ss", 0.0, 1.26, "bcs", "bcs"),
                 Crossing("a", "ss", 0.0, 1.14, "bcs", "bcs"))
    every = points + [model.Point(c.name, "ss_cold", c.process, c.temp_c, c.vdd, c.res, c.cap)
                      for c in crossings]
    for order in (crossings, crossings[::-1]):
        held = size.search_points(replace(spec, crossings=order), every)
        assert [p.name for p in held] == [p.name for p in points] + ["a"]


@pytest.mark.parametrize("order", [("supply", "threshold"), ("threshold", "supply")])
def test_the_best_worst_margin_is_picked_in_either_order(order):
    worst = {"supply": -0.188, "threshold": -0.143}

    def result(kind):
        rows = {row: (0.1, 0.0, "tt") for row in size.PICK_ROWS}
        rows["bandwidth"] = (worst[kind], 0.0, "ss_hot")
        return SimpleNamespace(worst=rows, score=-20.0)

    assert size.pick({kind: result(kind) for kind in order}) == "threshold"


def test_a_tie_is_broken_by_the_score():
    def result(score):
        return SimpleNamespace(worst={row: (-0.1, 0.0, "tt") for row in size.PICK_ROWS},
                               score=score)

    assert size.pick({"supply": result(-10.0), "mix": result(-12.0)}) == "supply"
    assert size.pick({"mix": result(-12.0), "supply": result(-10.0)}) == "supply"
