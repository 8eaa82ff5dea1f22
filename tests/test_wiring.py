import dataclasses
import subprocess
import sys
from pathlib import Path

import pytest

from lomnas import wiring
from lomnas.wiring import FARAD_PER_FF, GROUND, Model, Term, WiringError

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "tests/cases/wiring_netlist.spice"
SIZING = ROOT / "tests/cases/sizing_452988e.toml"
FF = FARAD_PER_FF

# the case netlist's pairs by hand, in fF: C0 + C1, C2 + C3, C5 to an unknown net, c6
HAND = {("y", GROUND): 1.5 + 2.5, ("in", "y"): 0.75 + 0.25, ("out", GROUND): 4.0,
        ("g2", "g5"): 0.3}


@pytest.fixture(scope="module")
def design():
    return wiring.sized_design(SIZING)


def lomnas(*args):
    return subprocess.run([sys.executable, "-m", "lomnas", "wiring", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


# extracted netlists

def test_extracted_pairs_by_hand():
    pairs = wiring.extracted_pairs(NETLIST)
    assert pairs.keys() == HAND.keys()
    for pair, value in HAND.items():
        assert pairs[pair] / FF == pytest.approx(value, rel=1e-12), pair


@pytest.mark.parametrize("text, message", [
    ("C0 y__a1 vss 1.2q\n", "cannot read the capacitance '1.2q'"),
    ("C0 y__a1 vss\n", ":1: a capacitor line needs two nodes and a value"),
    ("R0 y__a1 y__a2 10\nX0 y__a1 in__t1 vss vss sg13_lv_nmos\n", "holds no capacitor"),
])
def test_garbled_netlist_raises(tmp_path, text, message):
    path = tmp_path / "case.spice"
    path.write_text(text)
    with pytest.raises(WiringError, match=message):
        wiring.extracted_pairs(path)


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(WiringError, match="cannot read"):
        wiring.extracted_pairs(tmp_path / "none.spice")


# fit, write and load

def with_m1(design, width):
    return dataclasses.replace(design, devices={**design.devices,
                                                "M1": dataclasses.replace(design.devices["M1"],
                                                                          w=width)})


def test_fit_draws_the_line_through_two_samples(design):
    # in-y: 10 fF at M1 = 200 um and 16 fF at 400 um give 0.03 fF/um and an offset of 4 fF
    samples = [({("in", "y"): 10.0 * FF}, with_m1(design, 200.0)),
               ({("in", "y"): 16.0 * FF}, with_m1(design, 400.0))]
    term = wiring.fit(samples + samples[:1], "case").terms[("in", "y")]
    assert term.per["device M1"] / FF == pytest.approx(0.03, rel=1e-9)
    assert term.offset / FF == pytest.approx(4.0, rel=1e-9)


WIDTHS = (200.0, 300.0, 400.0)


@pytest.mark.parametrize("values, slope, offset", [
    # falling with the measure: no negative slope, the mean as the offset
    ((16.0, 13.0, 10.0), 0.0, 13.0),
    # a line that would cross zero above 0 um: no negative offset, the slope through zero
    ((10.0, 17.5, 25.0), (200 * 10.0 + 300 * 17.5 + 400 * 25.0) / (200**2 + 300**2 + 400**2), 0.0),
])
def test_fit_keeps_every_term_at_least_zero(design, values, slope, offset):
    samples = [({("in", "y"): value * FF}, with_m1(design, width))
               for value, width in zip(values, WIDTHS)]
    term = wiring.fit(samples, "case").terms[("in", "y")]
    assert term.per["device M1"] / FF == pytest.approx(slope, abs=1e-9)
    assert term.offset / FF == pytest.approx(offset, abs=1e-9)


def test_offset_alone_is_the_mean(design):
    samples = [({("g2", "g5"): value * FF}, design) for value in (12.0, 14.0, 16.0)]
    term = wiring.fit(samples, "case").terms[("g2", "g5")]
    assert (term.offset / FF, term.per) == (pytest.approx(14.0), {})


def test_fit_needs_one_sample_more_than_a_pair_has_measures(design):
    with pytest.raises(WiringError, match="in-ground has 2 measures and needs 3 extracted"
                                          " netlists, not 2"):
        wiring.fit([({}, design), ({}, design)], "case")


def test_every_named_measure_is_reached():
    reached = {pair: wiring.measure_names(wiring.pair_key(*pair))
               for pair in wiring.PAIR_MEASURES}
    assert reached == wiring.PAIR_MEASURES


def round_trip(design, tmp_path):
    pairs = wiring.extracted_pairs(NETLIST)
    model = wiring.fit([(pairs, design), (pairs, with_m1(design, 200.0)),
                        ({pair: 2 * value for pair, value in pairs.items()}, design)], "case run")
    wiring.write(model, tmp_path / "wiring.toml", "written by test_wiring")
    return model, wiring.load(tmp_path / "wiring.toml")


def test_write_then_load_round_trips_within_1e_6(design, tmp_path):
    model, loaded = round_trip(design, tmp_path)
    assert loaded.run == "case run"
    assert list(loaded.terms) == list(model.terms)
    for pair, term in model.terms.items():
        assert loaded.terms[pair].offset == pytest.approx(term.offset, rel=1e-6, abs=0), pair
        assert loaded.terms[pair].per.keys() == term.per.keys()
        for name, value in term.per.items():
            assert loaded.terms[pair].per[name] == pytest.approx(value, rel=1e-6, abs=0), pair


def pair_text(nets, offset, per=None):
    text = f"[[pair]]\nnets = [{nets}]\noffset = {offset}\n"
    if per is not None:
        text += "[pair.per]\n" + "".join(f'"{name}" = {value}\n' for name, value in per.items())
    return text + "\n"


@pytest.mark.parametrize("pairs, message", [
    ([('"y", "bogus"', 1.0, None)], "is not a pair of the nets"),
    ([('"y", "y"', 1.0, None)], "is not a pair of the nets"),
    ([('"in", "y"', 0.0, {"device M1": 0.1}), ('"y", "in"', 0.0, {"device M1": 0.2})],
     "in-y is given twice"),
    ([('"in", "y"', 0.0, {"device M2": 0.1})], "in-y is measured by device M1, not device M2"),
    ([('"in", "y"', 0.0, None)], "in-y is measured by device M1, not {}"),
    ([('"g2", "g5"', 0.0, {"device M1": 0.1})],
     "g2-g5 is measured by its offset alone, not device M1"),
    ([('"g2", "g5"', -0.001, None)], "g2-g5 has offset -0.001"),
    ([('"in", "y"', 0.0, {"device M1": -0.001})], "in-y has device M1 -0.001"),
    ([('"in", "y"', 0.0, {"device M1": '"0.1"'})], "in-y has device M1 '0.1'"),
    ([], "holds no \\[\\[pair\\]\\]"),
])
def test_load_rejects(tmp_path, pairs, message):
    text = 'run = "case"\n\n' + "".join(pair_text(*pair) for pair in pairs)
    (tmp_path / "wiring.toml").write_text(text)
    with pytest.raises(WiringError, match=message):
        wiring.load(tmp_path / "wiring.toml")


def test_load_takes_zero_terms(tmp_path):
    (tmp_path / "wiring.toml").write_text('run = "case"\n\n' + pair_text('"g5", "g2"', 0)
                                          + pair_text('"y", "in"', 0, {"device M1": 0}))
    terms = wiring.load(tmp_path / "wiring.toml").terms
    assert (terms[("g2", "g5")].offset, terms[("in", "y")].per) == (0.0, {"device M1": 0.0})


def test_load_missing_file_raises(tmp_path):
    with pytest.raises(WiringError, match="cannot read"):
        wiring.load(tmp_path / "none.toml")


# compare

@pytest.mark.parametrize("model_ff, extracted_ff", [(3.0, 2.0), (2.0, 3.0)])
def test_compare_reports_each_side(design, model_ff, extracted_ff):
    model = Model("case", {("g2", "g5"): Term(model_ff * FF, {}), ("g4", "g5"): Term(0.5 * FF, {})})
    extracted = {("g2", "g5"): extracted_ff * FF, ("g4", "g5"): 1.5 * FF}
    rows = {name: (mine, theirs) for name, mine, theirs in wiring.compare(model, design, extracted)}

    assert rows["g2"] == pytest.approx((model_ff, extracted_ff))
    assert rows["g4"] == pytest.approx((0.5, 1.5))
    assert rows["g5"] == pytest.approx((model_ff + 0.5, extracted_ff + 1.5))
    assert rows["g2-g5"] == pytest.approx((model_ff, extracted_ff))
    assert rows["y"] == (0.0, 0.0)


def test_compare_lists_pairs_just_above_1_ff(design):
    model = Model("case", {("g2", "g5"): Term(1.0 * FF, {}), ("g4", "g5"): Term(1.01 * FF, {})})
    names = [name for name, _, _ in wiring.compare(model, design, {})]
    assert names == list(wiring.NETS) + ["g4-g5"]


# the command

def test_fit_without_run_fails(tmp_path):
    done = lomnas("fit", *[str(NETLIST)] * 3, *["--sizing", str(SIZING)] * 3, "--model",
                  str(tmp_path / "w.toml"))
    assert done.returncode == 1
    assert "lomnas wiring: name the runs that extracted the netlists with --run" in done.stderr
    assert not (tmp_path / "w.toml").exists()


def test_netlists_and_sizings_pair_up(tmp_path):
    done = lomnas("compare", str(NETLIST), str(NETLIST), "--sizing", str(SIZING), "--model",
                  str(tmp_path / "w.toml"))
    assert done.returncode == 1
    assert "lomnas wiring: 2 netlists need as many --sizing, not 1" in done.stderr


def test_compare_prints_a_row_per_net(tmp_path):
    model = str(tmp_path / "w.toml")
    fitted = lomnas("fit", *[str(NETLIST)] * 3, *["--sizing", str(SIZING)] * 3, "--model", model,
                    "--run", "hand-written case")
    assert fitted.returncode == 0, fitted.stderr
    done = lomnas("compare", str(NETLIST), "--sizing", str(SIZING), "--model", model)
    assert done.returncode == 0, done.stderr

    rows = {line.split()[0]: line.split()[1:3] for line in done.stdout.splitlines()[2:]}
    assert set(wiring.NETS) <= rows.keys()
    assert rows["y"] == ["5.0", "5.0"]
    assert rows["vb"] == ["0.0", "0.0"]
