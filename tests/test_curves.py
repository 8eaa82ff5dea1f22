"""The sizer's fast lookups and solves against slower, plainer forms of the same arithmetic."""

import math
from dataclasses import replace

import numpy as np
import pytest

from lomnas import kit, model, passives, size
from lomnas.lookup import LookupRangeError, Table, TableError
from lomnas.spec import read_spec

from test_size import HAND, LIMITS, SPEC, TABLES

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
QUANTITIES = model.QUANTITIES


@pytest.fixture(scope="module")
def library():
    spec = read_spec(SPEC)
    points = size.read_points(LIMITS, spec)
    return spec, points, size.load_library(points, TABLES, identity=kit.identity(kit.kit_root()))


def coordinates(curves, count, seed):
    """Points on the grid and between its lines, at VSB = 0 and above."""
    rng = np.random.default_rng(seed)
    found = []
    for n in range(count):
        vgs = curves.vgs[rng.integers(20, len(curves.vgs) - 1)]
        vds = curves.vds[rng.integers(0, len(curves.vds))]
        vsb = curves.vsb[rng.integers(0, len(curves.vsb))]
        if n % 2:
            vgs += 0.01 * rng.random()
            vds = rng.uniform(curves.vds[0], curves.vds[-1])
            vsb = 0.0 if n % 4 == 1 else rng.uniform(curves.vsb[0], curves.vsb[-1])
        found.append((min(vgs, curves.vgs[-1]), vds, vsb))
    return found


def plain_vgs_at_density(curves, density, vds, vsb):
    """VGS at a current density as the sizer first computed it: the blended curve in numpy, then
    searchsorted."""
    grid = curves.density_grid
    j = min(int(np.searchsorted(curves.vds, vds, side="right")) - 1, len(curves.vds) - 2)
    b = (vds - curves.vds[j]) / (curves.vds[j + 1] - curves.vds[j])
    k = min(int(vsb / (curves.vsb[1] - curves.vsb[0])), len(curves.vsb) - 2)
    c = (vsb - curves.vsb[k]) / (curves.vsb[k + 1] - curves.vsb[k])
    curve = ((1 - b) * (1 - c) * grid[:, j, k] + b * (1 - c) * grid[:, j + 1, k]
             + (1 - b) * c * grid[:, j, k + 1] + b * c * grid[:, j + 1, k + 1])
    n = int(np.searchsorted(curve, density))
    t = (density - curve[n - 1]) / (curve[n] - curve[n - 1])
    return curves.vgs[n - 1] + t * (curves.vgs[n] - curves.vgs[n - 1])


# lookups

@pytest.mark.parametrize("model_name, length", [(NMOS, 0.13), (PMOS, 0.5), (NMOS, 1.0)])
def test_lookups_equal_the_table_reader(library, model_name, length):
    _, points, lib = library
    curves = lib.curves(model_name, "tt", length)
    table = lib.tables[(model_name, "tt")]
    for vgs, vds, vsb in coordinates(curves, 40, seed=7):
        expected = {q: table.at_vgs(q, length, vgs, vds, vsb) for q in QUANTITIES}
        assert curves.density(vgs, vds, vsb) == pytest.approx(expected["ID/W"], rel=1e-12)
        found = curves.point(vgs, vds, vsb)
        for quantity in QUANTITIES:
            assert found[quantity] == pytest.approx(expected[quantity], rel=1e-12), quantity


@pytest.mark.parametrize("model_name, length", [(NMOS, 0.18), (PMOS, 0.13), (PMOS, 1.0)])
def test_vgs_at_density_equals_the_plain_search(library, model_name, length):
    _, _, lib = library
    curves = lib.curves(model_name, "ss_hot", length)
    for vgs, vds, vsb in coordinates(curves, 40, seed=11):
        density = curves.density(vgs, vds, vsb)
        found = curves.vgs_at_density(density, vds, vsb)
        assert found == pytest.approx(plain_vgs_at_density(curves, density, vds, vsb),
                                      rel=1e-12)
        assert curves.density(found, vds, vsb) == pytest.approx(density, rel=1e-9)


@pytest.mark.parametrize("vgs, vds, vsb, axis", [
    (1.26 + 1e-6, 0.6, 0.0, "VGS = 1.26 V is outside the grid, 0 to 1.26 V"),
    (0.6, 0.1 - 1e-6, 0.0, "VDS = 0.1 V is outside the grid, 0.1 to 1.26 V"),
    (0.6, 0.6, 0.9 + 1e-6, "VSB = 0.9 V is outside the grid, 0 to 0.9 V"),
    (0.6, 0.6, -1e-6, "VSB = -1e-06 V is outside the grid, 0 to 0.9 V"),
])
def test_a_point_just_off_the_grid_fails(library, vgs, vds, vsb, axis):
    _, _, lib = library
    curves = lib.curves(NMOS, "tt", 0.13)
    for lookup in (curves.density, curves.point):
        with pytest.raises(LookupRangeError, match=rf"sg13_lv_nmos \(tt\): {axis}"):
            lookup(vgs, vds, vsb)


def test_a_density_off_the_curve_fails(library):
    _, _, lib = library
    curves = lib.curves(PMOS, "tt", 0.18)
    top = curves.density(1.26, 0.6, 0.0)
    assert curves.vgs_at_density(top, 0.6, 0.0) == pytest.approx(1.26)
    with pytest.raises(LookupRangeError, match=r"sg13_lv_pmos \(tt\): ID/W = .* is outside"):
        curves.vgs_at_density(top * (1 + 1e-9), 0.6, 0.0)


def excerpt():
    return Table.read(TABLES.parent.parent / "tests" / "cases" / "sg13_lv_nmos_tt_excerpt.csv")


def test_a_table_whose_current_falls_with_vgs_fails():
    table = excerpt()
    table.data["ID/W"][0, 30, 1, 2] = table.data["ID/W"][0, 29, 1, 2]
    with pytest.raises(TableError, match="ID/W does not rise with VGS at L = 0.13 um, VDS 0.6 V,"
                                         " VSB 0.3 V"):
        model.Curves(table, 0.13)


def test_an_uneven_vsb_axis_fails():
    table = excerpt()
    table.vsb = table.vsb.copy()
    table.vsb[1] = 0.1
    with pytest.raises(TableError, match="the VSB axis is not evenly spaced"):
        model.Curves(table, 0.13)


# solves

def test_root_uses_the_ends_it_is_given():
    calls = []

    def line(v):
        calls.append(v)
        return v - 0.3

    point = model.Point("tt", "tt", "tt", 27.0, 1.2)
    plain = model.root(line, 0.1, 1.1, "a line", point)
    count = len(calls)
    calls.clear()
    ends = (0.1 - 0.3, 1.1 - 0.3)
    given = model.root(line, 0.1, 1.1, "a line", point, ends=ends)
    assert given == pytest.approx(plain, abs=1e-12)
    assert 0.1 not in calls and 1.1 not in calls
    assert len(calls) == count - 2


def test_root_stops_where_the_function_has_no_value():
    point = model.Point("tt", "tt", "tt", 27.0, 1.2)
    with pytest.raises(model.ModelError, match="a step at tt leaves its solvable range"):
        model.root(lambda v: None if 0.4 < v < 0.8 else v - 0.5, 0.1, 1.1, "a step", point)


# A threshold-kind choice whose running state at ss, 0 C and 1.14 V sits between an eighth and
# 1.6 times the loop current as sized, where a scan in steps of 1.6 found no state: the step
# after the last one below it left the grid (MR2 in triode).
MISSED = size.Choice(i_inverter=295.457e-6, gmid1=26.0, l1=0.18, gmid2=23.4839, l2=0.18,
                     i3=275.034e-6, l3=0.25, gmid4=6.90297, l4=0.15, gmid5=14.1138, l5=0.15,
                     rf=417.487, c1=4, c2=2, c3=2, replica=4, mb_fingers=6, gmid_r1=14.1519,
                     reference="threshold")


def test_loop_finds_the_running_state_a_coarse_scan_missed(library):
    spec, points, lib = library
    design, _ = size.size_design(MISSED, spec, lib, points[0])
    point = next(p for p in points if p.name == "ss_0c_bcs_114")
    op = model.solve(design, point, lib)
    d = op.devices

    # MB2 copies MB, MR1 sinks it, and MR2 carries what RREF does
    rx, ry = op.nodes["rx"], op.nodes["ry"]
    assert d["MR1"].id == pytest.approx(d["MB2"].id, rel=1e-5)
    assert d["MR2"].id == pytest.approx(rx / op.resistors["RREF"], rel=1e-9)
    assert d["MR2"].id == pytest.approx(d["MB"].id, rel=1e-9)
    assert ry - rx == pytest.approx(d["MR2"].vgs, abs=1e-12)
    assert d["MR2"].margin > 0.05
    assert design.loop_current / 8 < d["MR2"].id < 1.6 * design.loop_current


def test_stacked_solve_equals_one_frequency_at_a_time(library):
    spec, points, lib = library
    op = model.solve(HAND, points[0], lib)
    frequencies = [100e6, 250e6, 600e6, 2e9]
    stacked = model.respond(op, HAND, frequencies)
    gains = model.respond_gain(op, HAND, frequencies)
    for k, frequency in enumerate(frequencies):
        alone = model.respond(op, HAND, [frequency])
        assert stacked.s11[k] == pytest.approx(alone.s11[0], rel=1e-12)
        assert stacked.gain[k] == pytest.approx(alone.gain[0], rel=1e-12)
        assert stacked.noise_factor[k] == pytest.approx(alone.noise_factor[0], rel=1e-12)
        assert gains[k] == pytest.approx(model.respond_gain(op, HAND, [frequency])[0],
                                         rel=1e-12)
        assert gains[k] == pytest.approx(stacked.gain[k], rel=1e-12)


def whole_sweep_corner(op, design, reference, stop=5e9, per_decade=200):
    decades = math.log10(stop / reference)
    frequencies = reference * 10 ** (np.arange(int(decades * per_decade) + 1) / per_decade)
    gain = np.abs(model.respond_gain(op, design, frequencies))
    limit = gain[0] / math.sqrt(2)
    n = np.nonzero(gain < limit)[0][0]
    t = (gain[n - 1] - limit) / (gain[n - 1] - gain[n])
    return frequencies[n - 1] + t * (frequencies[n] - frequencies[n - 1]), n


@pytest.mark.parametrize("block", [1, 2, 7, 32, 1000])
def test_corner_in_blocks_equals_the_whole_sweep(library, monkeypatch, block):
    spec, points, lib = library
    op = model.solve(HAND, points[1], lib)
    expected, n = whole_sweep_corner(op, HAND, 250e6)
    monkeypatch.setattr(model, "CORNER_BLOCK", block)
    assert model.upper_corner(op, HAND, 250e6) == pytest.approx(expected, rel=1e-12)
    # the crossing as the first point of a block, interpolated from the block before
    monkeypatch.setattr(model, "CORNER_BLOCK", int(n))
    assert model.upper_corner(op, HAND, 250e6) == pytest.approx(expected, rel=1e-12)


def test_corner_past_the_sweep_is_its_end(library):
    spec, points, lib = library
    op = model.solve(HAND, points[0], lib)
    assert model.upper_corner(op, HAND, 250e6, stop=300e6) == 300e6


# RF's width

@pytest.mark.parametrize("length, width", [(0.49, 1.0), (0.51, 0.5)])
def test_rf_takes_the_narrowest_strip_long_enough(library, length, width):
    spec, points, lib = library
    typical = lib.passive(points[0])
    rf = typical.resistance(length, 0.5)
    choice = replace(MISSED, rf=rf)
    design, _ = size.size_design(choice, spec, lib, points[0])
    assert design.widths["RF"] == width
    assert typical.resistance(design.resistors["RF"], width) == pytest.approx(rf, abs=3.0)


def test_rf_below_the_widest_shortest_strip_fails(library):
    spec, points, lib = library
    lowest = lib.passive(points[0]).resistance(size.RF_MIN_LENGTH, passives.WIDTHS[-1])
    assert 95 < lowest < size.BOUNDS["rf"][0]
    # M4 at a high gm/ID, so that cancellation holds at 1 + RF/RS = 3
    choice = replace(MISSED, gmid4=16.0)
    design, _ = size.size_design(replace(choice, rf=lowest + 0.5), spec, lib, points[0])
    assert design.widths["RF"] == 2.0
    with pytest.raises(model.ModelError, match="needs less than 0.5 um of rppd even at 2 um"):
        size.size_design(replace(choice, rf=lowest - 0.5), spec, lib, points[0])


@pytest.mark.parametrize("guess", [0.2, 0.45, 0.5, 0.9, 1.05])
def test_near_root_finds_the_root_from_either_side(guess):
    point = model.Point("tt", "tt", "tt", 27.0, 1.2)
    assert model.near_root(lambda v: v - 0.5, guess, 0.1, 1.1, "a line", point) == pytest.approx(
        0.5, abs=1e-9)


def test_near_root_without_a_root_in_range_fails():
    point = model.Point("tt", "tt", "tt", 27.0, 1.2)
    for guess in (0.3, None):
        with pytest.raises(model.ModelError, match="a line at tt has no solution between 0.1"):
            model.near_root(lambda v: v + 0.5, guess, 0.1, 1.1, "a line", point)


def test_near_root_falls_back_to_the_whole_range_off_the_grid():
    # a step from the guess leaves the grid: the whole range is solved instead
    point = model.Point("tt", "tt", "tt", 27.0, 1.2)

    def line(v):
        if 0.85 < v < 0.95:
            raise LookupRangeError("off the grid")
        return v - 1.0

    assert model.near_root(line, 0.81, 0.1, 1.1, "a line", point) == pytest.approx(1.0, abs=1e-9)
