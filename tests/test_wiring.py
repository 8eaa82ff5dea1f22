import dataclasses
import subprocess
import sys
from pathlib import Path

import pytest

from lomnas import wiring
from lomnas.wiring import FARAD_PER_FF, GROUND, Model, WiringError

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

def test_fit_is_capacitance_per_measure(design):
    model = wiring.fit(wiring.extracted_pairs(NETLIST), design, "case")

    # 1.0 fF between in and y over M1's 342.28 um; 0.3 fF between g2 and g5, a fixed pair
    assert model.coefficients[("in", "y")] / FF == pytest.approx(1.0 / 342.28, rel=1e-12)
    assert model.coefficients[("g2", "g5")] / FF == pytest.approx(0.3, rel=1e-12)
    assert model.coefficients[("y", "out")] == 0.0


def test_fit_with_capacitance_on_a_zero_measure_raises(design):
    no_c1 = dataclasses.replace(design, capacitors={**design.capacitors, "C1": 0})
    with pytest.raises(WiringError, match="g2-ground has 1.00 fF but its measure"):
        wiring.fit({("g2", GROUND): 1.0 * FF}, no_c1, "case")


def test_every_named_measure_is_reached():
    reached = {pair: wiring.measure_name(wiring.pair_key(*pair))
               for pair in wiring.MEASURES_BY_NAME}
    assert reached == wiring.MEASURES_BY_NAME


def round_trip(design, tmp_path):
    model = wiring.fit(wiring.extracted_pairs(NETLIST), design, "case run")
    wiring.write(model, tmp_path / "wiring.toml", "written by test_wiring")
    return model, wiring.load(tmp_path / "wiring.toml")


def test_write_then_load_keeps_the_digits_written(design, tmp_path):
    model, loaded = round_trip(design, tmp_path)
    assert loaded.run == "case run"
    assert list(loaded.coefficients) == list(model.coefficients)
    for pair, value in model.coefficients.items():
        assert loaded.coefficients[pair] == pytest.approx(value, rel=5e-6, abs=0), pair


def test_write_then_load_round_trips_within_1e_6(design, tmp_path):
    model, loaded = round_trip(design, tmp_path)
    for pair, value in model.coefficients.items():
        assert loaded.coefficients[pair] == pytest.approx(value, rel=1e-6, abs=0), pair


PAIR = '[[pair]]\nnets = [{nets}]\nmeasure = "{measure}"\ncoefficient = {value}\n\n'


@pytest.mark.parametrize("pairs, message", [
    ([('"y", "bogus"', "fixed", 1.0)], "is not a pair of the nets"),
    ([('"y", "y"', "fixed", 1.0)], "is not a pair of the nets"),
    ([('"in", "y"', "device M1", 0.1), ('"y", "in"', "device M1", 0.2)], "in-y is given twice"),
    ([('"in", "y"', "device M2", 0.1)], "in-y is measured by 'device M1', not 'device M2'"),
    ([('"g2", "g5"', "fixed", -0.001)], "g2-g5 has coefficient -0.001"),
    ([], "holds no \\[\\[pair\\]\\]"),
])
def test_load_rejects(tmp_path, pairs, message):
    text = 'run = "case"\n\n' + "".join(
        PAIR.format(nets=nets, measure=measure, value=value) for nets, measure, value in pairs)
    (tmp_path / "wiring.toml").write_text(text)
    with pytest.raises(WiringError, match=message):
        wiring.load(tmp_path / "wiring.toml")


def test_load_takes_a_zero_coefficient(tmp_path):
    (tmp_path / "wiring.toml").write_text('run = "case"\n\n'
                                          + PAIR.format(nets='"g5", "g2"', measure="fixed", value=0))
    assert wiring.load(tmp_path / "wiring.toml").coefficients == {("g2", "g5"): 0.0}


def test_load_missing_file_raises(tmp_path):
    with pytest.raises(WiringError, match="cannot read"):
        wiring.load(tmp_path / "none.toml")


# compare

@pytest.mark.parametrize("model_ff, extracted_ff", [(3.0, 2.0), (2.0, 3.0)])
def test_compare_reports_each_side(design, model_ff, extracted_ff):
    # g2-g5 and g4-g5 are fixed pairs, so the model's value is its coefficient
    model = Model("case", {("g2", "g5"): model_ff * FF, ("g4", "g5"): 0.5 * FF})
    extracted = {("g2", "g5"): extracted_ff * FF, ("g4", "g5"): 1.5 * FF}
    rows = {name: (mine, theirs) for name, mine, theirs in wiring.compare(model, design, extracted)}

    assert rows["g2"] == pytest.approx((model_ff, extracted_ff))
    assert rows["g4"] == pytest.approx((0.5, 1.5))
    assert rows["g5"] == pytest.approx((model_ff + 0.5, extracted_ff + 1.5))
    assert rows["g2-g5"] == pytest.approx((model_ff, extracted_ff))
    assert rows["y"] == (0.0, 0.0)


def test_compare_lists_pairs_just_above_1_ff(design):
    model = Model("case", {("g2", "g5"): 1.0 * FF, ("g4", "g5"): 1.01 * FF})
    names = [name for name, _, _ in wiring.compare(model, design, {})]
    assert names == list(wiring.NETS) + ["g4-g5"]


# the command

def test_fit_without_run_fails(tmp_path):
    done = lomnas("fit", str(NETLIST), "--sizing", str(SIZING), "--model", str(tmp_path / "w.toml"))
    assert done.returncode == 1
    assert "lomnas wiring: name the run that extracted the netlist with --run" in done.stderr
    assert not (tmp_path / "w.toml").exists()


def test_compare_prints_a_row_per_net(tmp_path):
    model = str(tmp_path / "w.toml")
    fitted = lomnas("fit", str(NETLIST), "--sizing", str(SIZING), "--model", model,
                    "--run", "hand-written case")
    assert fitted.returncode == 0, fitted.stderr
    done = lomnas("compare", str(NETLIST), "--sizing", str(SIZING), "--model", model)
    assert done.returncode == 0, done.stderr

    rows = {line.split()[0]: line.split()[1:3] for line in done.stdout.splitlines()[2:]}
    assert set(wiring.NETS) <= rows.keys()
    assert rows["y"] == ["5.0", "5.0"]
    assert rows["vb"] == ["0.0", "0.0"]
